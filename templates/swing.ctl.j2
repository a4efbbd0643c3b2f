* output swing inside the gain window, from a sweep of the held fg
* The sweep steps from the equilibrium by continuation. An operating point
* from scratch at every point failed to converge near the cascode floor at
* -40 C on SG13G2.
alter @Vhold[dc] = const.held
ac lin 1 100 100
let gain_here = db(v(out))
set gain_text = "$&gain_here"
set held_text = "$&const.held"
* Each side's closed-loop gain is 1/(C2/C1 + (C1+C2+Cfg)/(C1*A)). Its two
* capacitor ratios are fitted to the measured gain at the equilibrium and at
* the point of that side where A has halved, so that the coupling from fg to
* out beyond the drawn C2 (M1's overlap, extracted wiring) is counted too.
let sweep_start = $held_text - {{ swing.span }}
let sweep_stop = $held_text + {{ swing.span }}
set sweep_start_text = "$&sweep_start"
set sweep_stop_text = "$&sweep_stop"
dc Vhold $sweep_start_text $sweep_stop_text {{ swing.step }}
let open_loop = -deriv(v(out))
let open_floor = (open_loop gt 1e-3) * open_loop + (open_loop le 1e-3) * 1e-3
meas dc open_loop_q find open_loop at=$held_text
meas dc out_q find v(out) at=$held_text
let open_loop_db = db(open_loop_q)
echo "open_loop_db = $&open_loop_db"

* no swing where the gain at equilibrium is already outside the window
let inside = ($gain_text - {{ swing.gain_min_db }}) * ({{ swing.gain_max_db }} - $gain_text)
if inside > 0
  let open_half = open_loop_q / 2
  meas dc fg_fit_up when open_loop=open_half cross=last from=$sweep_start_text to=$held_text
  meas dc fg_fit_down when open_loop=open_half cross=1 from=$held_text to=$sweep_stop_text
  meas dc open_fit_up find open_loop at=fg_fit_up
  meas dc open_fit_down find open_loop at=fg_fit_down
  set open_text = "$&open_loop_q"
  set open_up_text = "$&open_fit_up"
  set open_down_text = "$&open_fit_down"
  set fit_up_text = "$&fg_fit_up"
  set fit_down_text = "$&fg_fit_down"
  set sweep_plot = "$curplot"

  * gain at the half-gain points
  alter @Vhold[dc] = $fit_up_text
  ac lin 1 100 100
  let gain_half = abs(v(out))
  set gain_up_text = "$&gain_half"
  alter @Vhold[dc] = $fit_down_text
  ac lin 1 100 100
  let gain_half = abs(v(out))
  set gain_down_text = "$&gain_half"
  alter @Vhold[dc] = const.held

  * closed-loop gain along each side of the sweep
  setplot $sweep_plot
  let gain_q = 10^($gain_text / 20)
  let loop_up = (1 / $gain_up_text - 1 / gain_q) / (1 / $open_up_text - 1 / $open_text)
  let loop_down = (1 / $gain_down_text - 1 / gain_q) / (1 / $open_down_text - 1 / $open_text)
  let ratio_up = 1 / gain_q - loop_up / $open_text
  let ratio_down = 1 / gain_q - loop_down / $open_text
  let closed_up = db(1 / (ratio_up + loop_up / open_floor))
  let closed_down = db(1 / (ratio_down + loop_down / open_floor))
  let above_up = closed_up - {{ swing.gain_min_db }}
  let below_up = {{ swing.gain_max_db }} - closed_up
  let window_up = (above_up lt below_up) * above_up + (above_up ge below_up) * below_up
  let above_down = closed_down - {{ swing.gain_min_db }}
  let below_down = {{ swing.gain_max_db }} - closed_down
  let window_down = (above_down lt below_down) * above_down + (above_down ge below_down) * below_down
  meas dc fg_up when window_up=0 cross=last from=$sweep_start_text to=$held_text
  meas dc fg_down when window_down=0 cross=1 from=$held_text to=$sweep_stop_text
  meas dc out_up find v(out) at=fg_up
  meas dc out_down find v(out) at=fg_down
  let swing_up = 1000 * (out_up - out_q)
  let swing_down = 1000 * (out_q - out_down)
  let coupling_up = 100 * ratio_up * {{ swing.units }}
  let coupling_down = 100 * ratio_down * {{ swing.units }}
  echo "c2_fit_up_pct = $&coupling_up"
  echo "c2_fit_down_pct = $&coupling_down"
else
  let swing_up = 0
  let swing_down = 0
end
echo "swing_up_mv = $&swing_up"
echo "swing_down_mv = $&swing_down"
