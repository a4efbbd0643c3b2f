# ---------------------------------------------------------------------------
# autozero_amp.tcl : Magic script that draws the autozero_amp layout
# ---------------------------------------------------------------------------
# Rendered by talus_gate.layout from the design file; every edit is lost.

crashbackups stop
drc off

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc draw {generator parameters} {
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
}

if {[catch {

    # ------------------------------------------------------------- devices
{%- for device in drawing.cells %}
    load {{ device.name }} -silent
    draw {{ device.generator }} { {{- device.params -}} }
{%- for layer, x1, y1, x2, y2 in device.patches %}
    rect {{ layer }} {{ x1 }} {{ y1 }} {{ x2 }} {{ y2 }}
{%- endfor %}
{%- endfor %}

    # ------------------------------------------------------------ top cell
    load {{ cell }} -silent
    box values 0 0 0 0
{%- for name, x, y in drawing.instances %}
    getcell {{ name }} child 0 0 parent {{ x }}um {{ y }}um
{%- endfor %}

    # wiring
{%- for layer, x1, y1, x2, y2 in drawing.shapes %}
    rect {{ "%-6s" | format(layer) }} {{ x1 }} {{ y1 }} {{ x2 }} {{ y2 }}
{%- endfor %}

    # labels and ports
{%- for text, layer, x1, y1, x2, y2, port in drawing.labels %}
    box values {{ x1 }}um {{ y1 }}um {{ x2 }}um {{ y2 }}um
    label {{ text }} FreeSans 0.2 0 0 0 c {{ layer }}
{%- if port %}
    port make {{ port }}
{%- endif %}
{%- endfor %}

    select top cell
    gds write {{ gds }}

} problem]} {
    puts "LAYOUT FAILED: $problem"
    quit -noprompt
}
puts "LAYOUT WRITTEN"
quit -noprompt
