* output swing inside the gain window
* The closed-loop gain at 100 Hz is taken with fg held away from its
* equilibrium. Each side walks out in steps of {{ swing.step }} V to the first
* point outside the window, then bisects that step to {{ swing.resolution }} V.
setplot const
let inner = 0
let outer = 0
let middle = 0
let below = 0
let above = 0
let out_below = 0
alter @Vhold[dc] = const.held
ac lin 1 100 100
let gain_here = db(v(out))
let within = (gain_here ge {{ swing.gain_min_db }}) * (gain_here le {{ swing.gain_max_db }})
set swing_up_text = "0"
set swing_down_text = "0"
if within > 0
{%- for side, sign in (("up", "-"), ("down", "")) %}

  * {{ side }} side
  let const.inner = const.held
  set found = 0
  set walked = 0
  while $walked < {{ swing.walk }}
    let const.outer = const.inner + {{ sign }}{{ swing.step }}
    alter @Vhold[dc] = const.outer
    ac lin 1 100 100
    let gain_here = db(v(out))
    let within = (gain_here ge {{ swing.gain_min_db }}) * (gain_here le {{ swing.gain_max_db }})
    if within = 0
      set found = 1
      break
    end
    let const.inner = const.outer
    let walked_next = $walked + 1
    set walked = "$&walked_next"
  end
  if $found = 0
    echo "error: the gain stays inside its window with fg moved {{ swing.walk }} steps {{ side }} from equilibrium"
    quit 1
  end
  set rounds = 0
  while $rounds < {{ swing.rounds }}
    if abs(const.outer - const.inner) <= {{ swing.resolution }}
      break
    end
    let const.middle = (const.inner + const.outer) / 2
    alter @Vhold[dc] = const.middle
    ac lin 1 100 100
    let gain_here = db(v(out))
    let within = (gain_here ge {{ swing.gain_min_db }}) * (gain_here le {{ swing.gain_max_db }})
    if within > 0
      let const.inner = const.middle
    else
      let const.outer = const.middle
    end
    let next_round = $rounds + 1
    set rounds = "$&next_round"
  end
  if abs(const.outer - const.inner) > {{ swing.resolution }}
    echo "error: the {{ side }} edge of the gain window was not bisected to {{ swing.resolution }} V"
    quit 1
  end
  alter @Vhold[dc] = const.inner
  op
{%- if side == "up" %}
  let moved = 1000 * (v(out) - const.vout)
{%- else %}
  let moved = 1000 * (const.vout - v(out))
{%- endif %}
  set swing_{{ side }}_text = "$&moved"
{%- endfor %}
end
alter @Vhold[dc] = const.held
echo "swing_up_mv = $swing_up_text"
echo "swing_down_mv = $swing_down_text"
{%- if probes %}

* open-loop gain from fg to out at the equilibrium, for the sizing tool only
let const.below = const.held - {{ swing.probe }}
alter @Vhold[dc] = const.below
op
let const.out_below = v(out)
let const.above = const.held + {{ swing.probe }}
alter @Vhold[dc] = const.above
op
let open_loop = (const.out_below - v(out)) / (2 * {{ swing.probe }})
let open_loop_db = db(open_loop)
echo "open_loop_db = $&open_loop_db"
alter @Vhold[dc] = const.held
{%- endif %}
