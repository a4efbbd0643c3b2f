* pass 1: walk the held fg to a falling zero, exponential term of Is/Is0 at one
* The net current is read from the model's own sources. The held source's
* current carries a few fA of rounding from the kit's MIM models (55 mOhm in
* series with each top plate), as large as the currents being balanced.
* Every point is an operating point of its own, because a dc sweep point
* costs as much under sign-off's HSPICE mode and continuation misses fA.
* Values that outlive an analysis are kept in the const plot, at full
* precision, because text keeps only six digits. ngspice updates a vector
* there only if it was made there first.
save all @Btun[i] @Binj[i]
setplot const
let here = {{ search.first }}
let here_current = 0
let step = 0
let next = 0
let next_current = 0
let low = 0
let high = 0
let low_current = 0
let high_current = 0
let held = 0
let held_current = 0
let vout = 0
alter @Vhold[dc] = const.here
op
let const.here_current = @Btun[i] - @Binj[i]
if const.here_current > 0
  let const.step = {{ search.step }}
else
  let const.step = -{{ search.step }}
end
set found = 0
set walked = 0
while $walked < {{ search.walk }}
  let const.next = const.here + const.step
  if const.next < {{ search.start }}
    break
  end
  if const.next > {{ search.stop }}
    break
  end
  alter @Vhold[dc] = const.next
  op
  let const.next_current = @Btun[i] - @Binj[i]
  if const.step > 0
    if const.next_current <= 0
      set found = 1
      let const.low = const.here
      let const.high = const.next
      let const.low_current = const.here_current
      let const.high_current = const.next_current
      break
    end
  else
    if const.next_current > 0
      set found = 1
      let const.low = const.next
      let const.high = const.here
      let const.low_current = const.next_current
      let const.high_current = const.here_current
      break
    end
  end
  let const.here = const.next
  let const.here_current = const.next_current
  let walked_next = $walked + 1
  set walked = "$&walked_next"
end
if $found = 0
  echo "error: the net floating-gate current has no falling zero from {{ search.start }} to {{ search.stop }} V"
  quit 1
end

* bisection down to {{ search.linear }} V, where the net current is close to a
* straight line, then regula falsi with the Illinois weighting, to
* {{ search.tolerance }} A or a {{ search.resolution }} V bracket
set converged = 0
set kept = 0
set rounds = 0
while $rounds < {{ search.rounds }}
  if const.high - const.low <= {{ search.resolution }}
    break
  end
  if const.high - const.low > {{ search.linear }}
    set falsi = 0
    let const.held = (const.low + const.high) / 2
  else
    set falsi = 1
    let const.held = const.low + (const.high - const.low) * const.low_current / (const.low_current - const.high_current)
  end
  alter @Vhold[dc] = const.held
  op
  let const.held_current = @Btun[i] - @Binj[i]
  if abs(const.held_current) <= {{ search.tolerance }}
    set converged = 1
    break
  end
  if const.held_current > 0
    let const.low = const.held
    let const.low_current = const.held_current
    if $kept = 1
      let const.high_current = const.high_current / 2
    end
    set kept = $falsi
  else
    let const.high = const.held
    let const.high_current = const.held_current
    if $kept = -1
      let const.low_current = const.low_current / 2
    end
    let kept_next = -$falsi
    set kept = "$&kept_next"
  end
  let next_round = $rounds + 1
  set rounds = "$&next_round"
end
if $converged = 0
  if const.high - const.low > {{ search.resolution }}
    echo "error: the search did not reach {{ search.resolution }} V in {{ search.rounds }} rounds"
    quit 1
  end
  let const.held = const.low + (const.high - const.low) * const.low_current / (const.low_current - const.high_current)
  alter @Vhold[dc] = const.held
  op
end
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
let const.vout = vout
let vloc = v(xdut.vloc)
set vloc_text = "$&vloc"
echo "vfg_v = $&vfg"
let vsg_q = v(xdut.vloc) - v(fg)
echo "vsg_q_v = $&vsg_q"
echo "vout_pass1_v = $out_pass1_text"
echo "search_rounds = $rounds"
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
