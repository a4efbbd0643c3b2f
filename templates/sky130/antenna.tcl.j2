# ---------------------------------------------------------------------------
# antenna.tcl : Magic antenna check of the autozero_amp layout
# ---------------------------------------------------------------------------
# Rendered by talus_gate.antenna for each run; every edit is lost.

crashbackups stop
drc off

if {[catch {
{%- if tech %}

    # rules divided by {{ divisor }}
    tech load {{ tech }} -noprompt
{%- endif %}

    # layout
    gds read {{ gds }}
    if {[lsearch -exact [cellname list allcells] {{ cell }}] < 0} {
        error "{{ gds }} holds no cell {{ cell }}"
    }
    load {{ cell }}
    select top cell
    expand
    puts "ANTENNA UNIT [cif scale out]"

    # check
    extract do local
    extract no all
    extract all
    antennacheck debug
    antennacheck

{%- if tech %}

    # Magic names no net in its report, so the paint of {{ net }} is printed
    # here and its gates are told apart by their rectangles.
    goto {{ net }}
    select clear
    select net
    select save {{ net }}_net
    set saved [open {{ net }}_net.mag]
    puts "ANTENNA NET {{ net }}"
    puts -nonewline [read $saved]
    close $saved
    puts "ANTENNA NET END"
{%- endif %}

} problem]} {
    puts "ANTENNA FAILED: $problem"
    quit -noprompt
}
puts "ANTENNA DONE"
quit -noprompt
