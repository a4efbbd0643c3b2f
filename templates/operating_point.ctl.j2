* pass 1: sweep the held fg, exponential term of Is/Is0 at one
* The net current is read from the model's own sources. The held source's
* current carries a few fA of rounding from the kit's MIM models (55 mOhm in
* series with each top plate), as large as the currents being balanced.
save all @Btun[i] @Binj[i]
dc Vhold {{ search.start }} {{ search.stop }} {{ search.step }}
let net = @Btun[i] - @Binj[i]
let count = length(net) - 1
set points = "$&count"
set found = 0
set index = 0
while $index < $points
  let after = $index + 1
  set after_text = "$&after"
  if net[$index] > 0
    if net[$after_text] <= 0
      if $found = 0
        set found = 1
        set bracket = $index
        let low_current = net[$index]
        let high_current = net[$after_text]
        set low_current_text = "$&low_current"
        set high_current_text = "$&high_current"
      end
    end
  end
  set index = $after_text
end
if $found = 0
  echo "error: the net floating-gate current has no falling zero from {{ search.start }} to {{ search.stop }} V"
  quit 1
end
let base = {{ search.start }} + $bracket * {{ search.step }}
set base_text = "$&base"

* bisect in steps of {{ search.resolution }} V
set low = 0
set high = {{ search.steps }}
set rounds = 0
while $rounds < {{ search.rounds }}
  if $high - $low <= 1
    break
  end
  let middle = floor(($low + $high) / 2)
  set middle_text = "$&middle"
  let held = $base_text + $middle_text * {{ search.resolution }}
  alter @Vhold[dc] = held
  op
  let middle_current = @Btun[i] - @Binj[i]
  if middle_current > 0
    set low = $middle_text
    set low_current_text = "$&middle_current"
  else
    set high = $middle_text
    set high_current_text = "$&middle_current"
  end
  let next_round = $rounds + 1
  set rounds = "$&next_round"
end
if $high - $low > 1
  echo "error: bisection did not reach {{ search.resolution }} V in {{ search.rounds }} rounds"
  quit 1
end

* last step by interpolation inside the final bracket
let fraction = $low_current_text / ($low_current_text - $high_current_text)
let held = $base_text + ($low + fraction) * {{ search.resolution }}
alter @Vhold[dc] = held
set held_text = "$&held"
op
let vsg = v(xdut.vloc) - v(fg)
let out_pass1 = v(out)
if v(out) < {{ search.out_floor }}
  echo "error: out sits at $&out_pass1 V, below the range of the output stage"
  quit 1
end
if v(out) > v(xdut.vloc) - {{ search.out_headroom }}
  echo "error: out sits at $&out_pass1 V, above the range of the output stage"
  quit 1
end
set out_pass1_text = "$&out_pass1"

* pass 2: held through the choke, Vsg_q from pass 1
alter @Vsgq[dc] = vsg
alter @Vkexp[dc] = 1
op
let hold = 100 * abs(@Btun[i] - @Binj[i]) / {{ model.itun0 }}
let isupply = i(Vsense) * 1e6
let vibias = v(ibias)
let vout = v(out)
let vfg = v(fg)
let shift = 1000 * abs(v(xdut.vloc) - v(out) - v(vsd_expected))
set shift_text = "$&shift"
set hold_text = "$&hold"
set isupply_text = "$&isupply"
set vibias_text = "$&vibias"
set vout_text = "$&vout"
let vloc = v(xdut.vloc)
set vloc_text = "$&vloc"
echo "vfg_v = $&vfg"
let vsg_q = v(xdut.vloc) - v(fg)
echo "vsg_q_v = $&vsg_q"
echo "vout_pass1_v = $out_pass1_text"
{%- if probes %}

* internal nodes, for the sizing tool's schematic runs only
let probe_mid = v(xdut.mid)
let probe_ncg = v(xdut.ncg)
let probe_ps = v(vdd_cell) - v(xdut.vloc)
let probe_m1 = v(xdut.vloc) - v(out)
echo "vds_m2_v = $&probe_mid"
echo "vncg_v = $&probe_ncg"
echo "vsd_ps_v = $&probe_ps"
echo "vsd_m1_v = $&probe_m1"
{%- endif %}
