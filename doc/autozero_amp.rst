==========================================
autozero_amp: autozeroing floating-gate amplifier
==========================================

1. Design
=========

``autozero_amp`` is the autozeroing amplifier of "An Autozeroing Amplifier
Using pFET Hot-Electron Injection" (Hasler, Minch, Diorio, Mead), Figure 1,
drawn on SKY130 with 1.8 V devices and on IHP SG13G2 at 1.2 V (section 6).
Sections 1 to 5 describe the SKY130 cell. A pFET M1 with a floating gate drives
``out`` against an nFET current source M2 with its cascode M2c. C1 couples
``in`` to the floating gate ``fg`` and C2 feeds ``out`` back to it, so the
midband gain is close to -C1/C2. C1 is 21 and C2 is 2 units of one
4.7 x 4.7 um MIM capacitor, a ratio of 10.5 (20.4 dB), which the finite
open-loop gain and the capacitance of ``fg`` to ground bring to about 20.2 dB.
The sizes come from the specification ``specs/autozero_amp.toml`` through
``talus-gate size``, whose report ``designs/sky130/autozero_amp.sizing.md``
gives the reason for each size and the schematic figures of every run.

Tunnelling adds charge to ``fg`` and hot-electron injection in M1 removes it,
so the output settles where the two currents are equal and returns there after
a step with the time constant tau = C2*Vinj/Itun0 (equation 9). The cell is a
high-pass amplifier with a corner near 0.3 Hz. Neither kit has a tunnelling or
an injection device, so both currents are behavioural sources on ``fg`` in
every testbench, and the cell itself holds only transistors and MIM
capacitors.

M1's source and n-well sit on a local rail ``vloc``, not on ``vdd``. The pFET
source Ps feeds ``vloc`` from ``vdd`` and the shunt pFET Psh, with gate and
drain on ``vss``, clamps it one source-gate voltage above ground. The loop
holds M1's source-gate voltage, so ``fg`` follows ``vloc`` rather than the
supply, and the supply reaches ``out`` only through the output resistance of
Ps.

The bias comes from the platform reference, which sinks Ibias from the
``ibias`` pin. The pFET diode P0 turns it into a gate voltage referred to
``vdd``, and its mirrors Pn, Pb and Ps feed the nFET diode N0 (the gate ``nb``
of M2), the nFET diode Nw (the cascode gate ``ncg``) and the rail. Every bias
node hangs off the external current, so the cell has no zero-current state to
start from. Bypass capacitors sit on ``ibias`` (to ``vdd``) and on ``nb``,
``ncg`` and ``vloc`` (to ``vss``).

2. Ports
========

The ports are listed below in the order of the subcircuit.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - vdd
     - supply
     - 1.8 V +/-10 %
   * - vss
     - ground
     - ground and substrate
   * - in
     - input
     - signal input, coupled through C1, at 0 V DC in every testbench
   * - out
     - output
     - amplifier output, 1 pF load in every testbench
   * - fg
     - analog
     - floating gate, where the tunnelling and injection devices attach. It
       carries no device of the cell's own other than M1's gate and the
       capacitor plates.
   * - ibias
     - input
     - bias current sunk by the platform reference, 200 nA +/-20 %, with at
       least 0.2 V of compliance to ``vss``

The rail ``vloc`` is labelled in the top cell so that testbenches can probe it
on the extracted netlist.

3. Devices
==========

The devices are listed below as the design file
``designs/sky130/autozero_amp.toml`` gives them. W and L are in um, and a
count above one is drawn as repeated instances. Every pFET is
``sky130_fd_pr__pfet_01v8`` and every nFET ``sky130_fd_pr__nfet_01v8``.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Type
     - W
     - L
     - Count
   * - P0
     - bias diode from ``vdd`` on ``ibias``
     - pfet
     - 2.0
     - 8.0
     - 1
   * - Pn
     - mirror feeding N0
     - pfet
     - 2.0
     - 8.0
     - 1
   * - Pb
     - mirror feeding Nw
     - pfet
     - 2.0
     - 8.0
     - 1
   * - Ps
     - rail source, ``vdd`` to ``vloc``
     - pfet
     - 2.0
     - 8.0
     - 3
   * - Psh
     - rail shunt, gate and drain on ``vss``
     - pfet
     - 8.0
     - 4.0
     - 1
   * - M1
     - floating-gate input, source on ``vloc``
     - pfet
     - 4.0
     - 3.0
     - 1
   * - N0
     - diode of M2's mirror, on ``nb``
     - nfet
     - 4.5
     - 8.0
     - 1
   * - M2
     - output current source
     - nfet
     - 4.5
     - 8.0
     - 1
   * - Nw
     - diode of the cascode gate, on ``ncg``
     - nfet
     - 1.0
     - 16.0
     - 1
   * - M2c
     - output cascode
     - nfet
     - 10.0
     - 1.0
     - 1

Every mirror is drawn from one unit device, and each ratio is a count of
units: P0, Pn, Pb and the three Ps are the pFET unit, and N0 and M2 the nFET
unit, so M1 carries Ibias and Pb carries P0's whole current. The floor plan
holds one P0, Pn, Pb, N0 and M2, so no ratio below one is drawn.

C1 and C2 are ``sky130_fd_pr__cap_mim_m3_1`` units of 4.7 x 4.7 um, 21 and
2 of them, in a 5 x 5 core with a ring of dummies tied to ``vss``. The four
bypass capacitors are 12 x 12 um. The floating gate runs on the capacitors'
top plates and metal4.

4. Testbenches
==============

Three benches are rendered from ``templates/bench.spice.j2``, the ac bench
(``benches/sky130/ac.spice``), the swing bench
(``benches/sky130/swing.spice``) and the step bench
(``benches/sky130/step.spice``). All three feed the cell from an ideal supply
through 0.5 ohm and 1 nH, shared with a static block of the kit's standard
cells (four divide-by-two flip-flops, a buffer chain driving 200 fF and decap
cells). Ibias comes from a 1:1 nFET mirror of an ideal current, scaled by the
parameter ``bias_scale``, and ``out`` carries 1 pF. The tunnelling source
``Btun`` and the injection source ``Binj`` sit on ``fg`` and follow equations
(1) and (5) of the paper, with the drain term taken from M1's own
source-drain voltage ``v(vloc) - v(out)``.

The logic block has four stages because every operating point of the benches
solves it again, and sixteen stages made each one about three times as
costly. Four stages carry 15/16 of the flip-flop toggling of sixteen, and the
slowest of them divides a 2.5 MHz clock to 156 kHz, so no harmonic of the
block falls on 10 kHz and none lies within 62.5 kHz of 1 MHz.

The operating point is found in two passes. In the first, ``fg`` is held on
the source ``Vhold`` with the exponential term of Is/Is0 switched off. The
held voltage walks from Vfg0 in 50 mV steps to the first pair of points
where the net floating-gate current changes sign from positive to negative,
and the zero inside that pair is bisected down to 200 uV and then found by
regula falsi with the Illinois weighting, to 1e-5 of Itun0 or a bracket of
1 uV. Each point is an operating
point of its own, because a dc sweep point costs as much as one under the
HSPICE mode that sign-off sets on SKY130. In the second pass, ``fg`` is held
through a 1e24 H choke, a short at DC and open at every frequency of the ac
runs, with the term switched on. The net current is read from the two model
sources, ``Btun`` and ``Binj``, and not from ``Vhold``. On SG13G2 the current
of ``Vhold`` carries a few fA of rounding from the 55 mOhm resistor that the
kit's MIM model puts in series with each top plate, as much as a tenth of
Itun0. A current onto ``fg`` from outside the model, such as gate leakage of
M1, is therefore not in ``hold_pct``. Neither kit's model of M1 carries one.
The bench nets that carry this are listed below.

.. list-table::
   :header-rows: 1

   * - Net
     - Purpose
   * - fghold
     - the source ``Vhold`` behind the choke ``Lhold`` on ``fg``
   * - kexp
     - switch of the exponential term of Is/Is0, 0 in the first pass and 1
       in the second
   * - sgq
     - Vsg_q, M1's source-gate voltage from the first pass
   * - vsd_expected
     - Vsd0 - Vinj*alpha*ln(bias_scale), the equilibrium source-drain
       voltage of M1 that the model predicts
   * - vdd_shared, vdd_cell
     - the shared supply node, and the cell's ``vdd`` pin behind the 0 V
       sense source ``Vsense``
   * - nref
     - gate of the reference mirror that sinks Ibias

The ac bench runs at every corner, at both ends of the bias range and on the
30 mismatch samples. Each bench prints its figures as ``name = value``. The
sign-off configuration lists ``vsd_shift_mv`` and ``hold_pct`` under
``as_printed``, because both lie far below their limits and would otherwise be
taken for a figure that lacks its unit prefix.

The ac bench prints the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - gain_db
     - gain from ``in`` to ``out`` at 100 Hz
   * - corner_hz, bandwidth_hz
     - lower and upper -3 dB frequencies
   * - psrr_10k_db, psrr_1m_db
     - gain from ``in`` over gain from the cell's ``vdd`` pin, at 10 kHz and
       1 MHz
   * - isupply_ua
     - current into the ``vdd`` pin, bias included
   * - vout_dc_v, vloc_v, vibias_v
     - equilibrium voltages of ``out``, ``vloc`` and ``ibias``
   * - hold_pct
     - net current of the model sources at the held point, as a share of
       Itun0; a small value shows that the operating point is the model's
       own equilibrium
   * - vsd_shift_mv
     - M1's equilibrium source-drain voltage from ``vsd_expected``
   * - search_rounds
     - bisection and regula falsi rounds of the first pass, for the run's
       cost

The swing bench runs only at both ends of the bias range at every corner,
the runs of the rows that judge its figures, and finds the same operating
point as the ac bench.

The swing bench prints the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - swing_up_mv, swing_down_mv
     - how far ``out`` can move from equilibrium, each way, while the
       closed-loop gain stays within 19.5 to 20.5 dB
   * - open_loop_db
     - gain from ``fg`` to ``out`` at equilibrium, from the sweep of the held
       ``fg``
   * - c2_fit_up_pct, c2_fit_down_pct
     - the feedback capacitance fitted on each side, as a share of the drawn
       C2
   * - fg_low_net_fa
     - net current into ``fg`` held 0.3 V below equilibrium; a positive value
       drives it back up
   * - search_rounds
     - bisection and regula falsi rounds of the first pass, for the run's
       cost

The swing comes from a sweep of the held ``fg`` over +/-2 mV in 20 uV steps
around the equilibrium. Each point of a dc sweep starts from the one before
it. An operating point from scratch at each held voltage was tried and
failed to converge in one run of the SG13G2 sizing loop (ss_cold, Ibias 20 %
high, ``fg`` 1.06 mV above equilibrium, ``out`` near the cascode floor). Along each
side the closed-loop gain is 1/(C2/C1 + (C1+C2+Cfg)/(C1*A)), with A the slope
of the sweep. Its two capacitor ratios are fitted to the gain measured at
equilibrium and at the point of that side where A has halved, so the coupling
from ``fg`` to ``out`` beyond the drawn C2 is counted. The swing ends where
that gain leaves the window of the gain row.

The step bench (``benches/KIT/step.spice``) runs at tt only, from the same
operating point. There ``fg`` is held by a 1 S source that is on in every
operating point and ramps off over the first millisecond of the transient,
because the choke of the other benches must not stay on a free ``fg``. A
charge of 0.5 fC is put on ``fg`` at 2 ms and taken off at 5 ms, and the
move of ``out`` it causes gives C2eff. An input step of +10 mV at 10 ms and
one back to zero follow, each held for six drawn time constants
(C2*Vinj/Itun0). The transient runs with an absolute current tolerance of
1e-18 A and a relative one of 1e-5, far below the tens of fA that balance on
``fg``. On the SKY130 schematic at tt, ngspice's defaults (1e-12 A, 1e-3)
gave the same fitted tau to 0.1 %, so the tighter values are a margin. The post script ``talus_gate/stepfit.py`` reads the waveform, fits
tau to each relaxation as the slope of ln|exp(d/Vinj) - 1| against time,
which is straight under equation (11), over three model time constants from
200 us after each edge, and compares the waveform with (11). The model's tau
is C1*Vinj/(|Av|*Itun_q), with Itun_q the tunnelling current at the
operating point and C1/|Av| the C2eff of the charge step. That C1 is the
whole capacitance from ``in`` to ``fg`` and holds the extracted coupling
beside the drawn capacitors (79 fF on SKY130, 8 % of C1), which a drawn C1
would leave out.

The step bench prints the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - tau_s, tau_up_s, tau_down_s
     - fitted time constant of the worse direction, after the step up and
       after the step down
   * - tau_model_s, tau_drawn_s
     - C2eff*Vinj/Itun_q, and C2*Vinj/Itun0 from the drawn C2
   * - tau_error_pct
     - the larger difference of the fitted and the model's tau, as a share of
       the model's
   * - step_error_pct, step_error_up_pct, step_error_down_pct
     - the largest difference of ``out`` from equation (11) with the model's
       tau, over three time constants, as a share of the jump
   * - step_c1_f, step_c2_eff_f, gain_db
     - C1 as C2eff*|Av|, C2eff from the charge step, and |Av| from the jump
       of the step up
   * - vout_min_v, vout_max_v
     - the range of ``out`` over the run

The model parameter Vsd0 = 0.415 V sets where the output rests. The sizing
loop takes it from its schematic runs at every corner and both ends of the
bias range, so that the narrowest upward swing (ff_hot, Ibias 20 % high) and
the narrowest downward swing (fs_hot, Ibias 20 % low) are even. The loop runs
one deck with the parts of both benches and also prints the drain-source
voltages of M2, Ps and M1.

5. Results
==========

The figures below are those of the sign-off run on the extracted layout
named here. Each is the worst over the five locked corners (tt, ss_cold,
ff_hot, sf_cold, fs_hot), and the rows marked as such over both ends of the
bias range at each corner.

The run was ``signoff run signoff/autozero_sky130.toml``, called by
``.ci/run`` on a fresh clone of commit ``4a726b1`` pinned to two cores
(section 9 of the design review). Mismatch rows were judged on 30 samples at
tt. Its verdict was SIGNOFF OPEN, because the supply and step benches are not
built yet, so their three rows are unmeasured and the cell is not signed off.
Every figure below that the sign-off of commit ``ef30cc4`` also printed, with
the earlier benches, is the same to the digits given, except the held current
(0.0002 % at the corners and 0.0009 % over the samples then), which follows
the search.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst at the corners
     - Worst of 30 samples at tt
   * - midband gain
     - 19.5 to 20.5 dB
     - 20.13 dB (ff_hot) to 20.29 dB (ss_cold)
     - 20.23 to 20.25 dB
   * - midband gain, Ibias 20 % low and high
     - 19.5 to 20.5 dB
     - 20.13 dB (ff_hot, Ibias 20 % high) to 20.29 dB (ss_cold, Ibias 20 %
       low)
     - not sampled
   * - high-pass corner
     - below 1 Hz
     - 0.353 Hz (sf_cold)
     - 0.309 Hz
   * - PSRR at 10 kHz
     - 30 dB or more
     - 67.6 dB (sf_cold)
     - 77.9 dB
   * - PSRR at 10 kHz, Ibias 20 % low and high
     - 30 dB or more
     - 61.3 dB (sf_cold, Ibias 20 % high)
     - not sampled
   * - PSRR at 1 MHz (stretch)
     - 30 dB or more
     - 38.6 dB (sf_cold)
     - not sampled
   * - supply current
     - 2 uA or less
     - 1.48 uA (ff_hot)
     - 1.32 uA
   * - area
     - 10,000 um2 or less
     - 3767.8 um2
     -
   * - held current on ``fg``
     - 1 % of Itun0 or less
     - 0.00017 % (tt)
     - 0.00096 %
   * - vsd_shift_mv
     - 60 mV or less
     - 1.0 mV (sf_cold)
     - 2.4 mV
   * - swing up, Ibias 20 % low and high
     - 100 mV or more
     - 149.3 mV (ff_hot, Ibias 20 % high)
     - not sampled
   * - swing down, Ibias 20 % low and high
     - 100 mV or more
     - 157.9 mV (fs_hot, Ibias 20 % low)
     - not sampled
   * - voltage at ``ibias``, Ibias 20 % high
     - 0.2 V or more
     - 0.331 V (sf_cold)
     - not sampled
   * - net current into ``fg`` held 0.3 V low, Ibias 20 % low and high
     - above 0
     - 25.5 fA (sf_cold, Ibias 20 % high)
     - not sampled

The same run printed the figures below. The first three columns are from the
ac bench at each corner with its own bias, the last two from the swing bench
at the same corner and bias (tt with the bias 20 % low and 20 % high, because
the swing bench runs only at the ends of the bias range). They are not rows
of the specification.

.. list-table::
   :header-rows: 1

   * - Corner
     - out (V)
     - vloc (V)
     - bandwidth (kHz)
     - open loop (dB)
     - fitted C2 (% of drawn)
   * - tt
     - 0.660
     - 1.075
     - 25.9
     - 57.3 and 54.7
     - 99.9 to 100.4
   * - ss_cold
     - 0.719
     - 1.184
     - 25.0
     - 59.1
     - 99.9 and 100.1
   * - ff_hot
     - 0.541
     - 0.915
     - 25.8
     - 51.9
     - 99.9 and 100.6
   * - sf_cold
     - 0.747
     - 1.211
     - 25.5
     - 59.0
     - 99.9 and 100.2
   * - fs_hot
     - 0.513
     - 0.888
     - 25.3
     - 52.0
     - 99.9 and 100.4

The step bench runs at tt on the extracted layout. Its rows are met, and
the sign-off of the step bench's commit (run of 2026-12-25 on eight cores,
before the commit; CI repeats it on every clone) printed the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - At tt
   * - tau, fitted against the model's
     - 10 % or less
     - 1.90 % (0.5290 s after the step down against 0.5191 s)
   * - step response against equation (11)
     - 5 % or less
     - 0.45 % (after the step down)
   * - tau after the step up
     - -
     - 0.5224 s
   * - C2eff from the charge step, and C1 as C2eff*|Av|
     - -
     - 103.8 fF and 1.070 pF (drawn 95.5 fF and 1.003 pF)
   * - tau from the drawn C2 and Itun0
     - -
     - 0.478 s

C2eff stands 8.7 % above the drawn C2, and C1 6.7 % above the drawn C1,
because the extraction couples ``fg`` to ``out`` by 7.4 fF and to ``in`` by
79 fF beside the capacitors. With the drawn C1 in place of C2eff*|Av|, the
model's tau came to 0.487 s and the error to 8.5 % on the same extracted
cell, so the drawn C1 is not used.

Equation (12) divides the step response into three regions by X(0+) =
exp(J/Vinj): a linear decay above 10, an exponential one between 0.1 and 10,
and a logarithmic one below 0.1. With Vinj = 0.25 V the outer regions need a
jump of more than 576 mV, which neither cell's output range allows, so both
cells reach only the exponential region. Input steps of up to 50 mV at tt on
the schematic (``studies/step/regions.py``, outside sign-off, SG13G2 with the
resistor-free capacitor copy) are listed below, with the largest departure
from (11) over three model time constants as a share of the jump.

.. list-table::
   :header-rows: 1

   * - Input step
     - SKY130 jump, X(0+), departure
     - SG13G2 jump, X(0+), departure
   * - +10 mV
     - -102.8 mV, 0.66, 0.14 %
     - -97.6 mV, 0.68, 0.26 %
   * - -10 mV
     - +102.2 mV, 1.50, 0.37 %
     - +97.0 mV, 1.47, 0.48 %
   * - +20 mV
     - -206.0 mV, 0.44, 0.08 %
     - -195.1 mV, 0.46, 0.26 %
   * - -20 mV
     - +202.1 mV, 2.24, 1.03 %
     - +174.4 mV, 2.01, 8.80 %
   * - +30 mV
     - -309.2 mV, 0.29, 0.05 %
     - -292.6 mV, 0.31, 0.28 %
   * - -30 mV
     - +289.8 mV, 3.19, 4.44 %
     - +204.4 mV, 2.26, 29.4 %
   * - +50 mV
     - -506.4 mV, 0.13, 1.38 %
     - -440.1 mV, 0.17, 7.74 %
   * - -50 mV
     - +355.0 mV, 4.14, 32.4 %
     - +226.6 mV, 2.48, 60.2 %

Downward jumps follow (11) within 1.4 % on SKY130 down to 0.15 V at ``out``,
and within 0.3 % on SG13G2 to 0.25 V. Upward jumps end where M1 leaves
saturation (``out`` near 1.01 V on SKY130 and 0.77 V on SG13G2 at tt), and
there the jump falls short of ten times the input and the relaxation is slower
than (11): a fitted tau of 0.654 s against 0.481 s on SKY130 at -50 mV, and
1.654 s against 0.507 s on SG13G2. Both kits stay within the 5 % of the step
row up to about 290 mV up on SKY130 and 100 mV up on SG13G2.

The antenna ratio of ``fg`` from ``make antenna`` in the same CI run is 61.1
against the kit's limit of 400, on metal4.

The sizing report gives the area as 3760.1 um2, the floor plan's own
estimate, and sign-off measures 3767.8 um2, the bounding box of the GDS that
Magic writes. Rows are judged on the second.

Against the hand-sized cell that the sizing tool replaced (sign-off at commit
``1aa497e``), the sized cell is larger (3767.8 against 3527.6 um2) and draws
more current (1.48 against 1.42 uA at ff_hot), because Pb now carries P0's
whole current and the shunt is wider for the rail's rejection. PSRR at
10 kHz rose from 55.7 to 67.6 dB, and the narrowest swings fell from 163.0 and
167.3 mV to 149.3 and 157.9 mV.

6. SG13G2 cell
==============

The SG13G2 cell has the topology, ports and floor plan of the SKY130 cell and
runs from 1.2 V (1.08 V at ss_cold and sf_cold). Every pFET is the
thick-oxide ``sg13_hv_pmos`` and every nFET the 1.2 V ``sg13_lv_nmos``. The
thin-oxide pFET model carries about 39 pA of gate leakage at 0.6 V (W 4,
L 2), a thousand times Itun0. The thick-oxide model has no gate-current term
at all, so the leakage of M1 onto ``fg`` reads as zero in every run without
being known to be zero. C1 and C2 are 31 and 3 units of one 4.56 x 4.56 um
``cap_cmim`` (C2 95.8 fF), and the four bypass capacitors sit in a row
beside the array, because the kit has one MIM layer. The floating gate runs
on TopMetal1 over the top plates.

``talus-gate size --kit sg13g2`` writes the design file
``designs/sg13g2/autozero_amp.toml`` and its report
``designs/sg13g2/autozero_amp.sizing.md``, and CI sizes it again on every
clone and holds the two equal. The cascode (Nw 1/10, M2c 8/8) and the first
Vsd0 of 0.22 V are those of the first rail attempt of the design review
(section 12 there), which the kit's sizing rules take over, because the gm/Id
tables put M2's drain about 60 mV lower than the schematic runs do at that
floor. The loop then moved Vsd0 to 0.255 V, which evens the narrowest upward
and downward swings, and C1 to 31 units, and ended after four iterations with
every row held with its margin but six that ``signoff/pending`` lists
(PSRR at 10 kHz, the two swings, the open-loop gain, M2's and Ps's
drain-source voltages, each short of the loop's margin). Three C2 units let
one C1 unit move the gain by about 0.28 dB and make a smaller array than
four (section 6's last paragraph). The loop's schematic runs carry the
couplings of ``fg`` that Magic extracts from this floor plan (63.3 fF to
``in`` for 31 C1 units, 4.4 fF to ``out``, 22.3 fF to ``vss`` through the
dummies, 6.1 fF to ``vloc``) and the kit's ``pre_layout=0`` on every
transistor, as in the extracted netlist. Without them the schematic gain
stood 0.4 dB below the extracted one at tt (20.12 against 20.53 dB for 43
units of 3.94 um); with them, the loop's gain at the eleven runs stands
within 0.01 dB of sign-off's on the extracted layout. The devices are listed below (W and L
in um). The model values are Vfg0 0.1897 V, Vsd0 0.255 V and n 1.78.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W
     - L
     - Count
   * - P0, Pn, Pb
     - sg13_hv_pmos
     - 8.0
     - 4.0
     - 1 each
   * - Ps
     - sg13_hv_pmos
     - 8.0
     - 4.0
     - 3
   * - Psh
     - sg13_hv_pmos
     - 2.0
     - 2.0
     - 1
   * - M1
     - sg13_hv_pmos
     - 18.0
     - 2.0
     - 1 (2 fingers)
   * - N0, M2
     - sg13_lv_nmos
     - 4.5
     - 4.0
     - 1 each
   * - Nw
     - sg13_lv_nmos
     - 1.0
     - 10.0
     - 1
   * - M2c
     - sg13_lv_nmos
     - 8.0
     - 8.0
     - 1

Every nFET is drawn inside its own p+ guard ring, which is its substrate tie.
The ring bars of the widest 10 um finger are 11.58 um apart, so every N+ area
lies within 20 um of a tie (LU.b). The floor plan computes the farthest N+
point from a tie on every build and refuses a layout past 20 um. The kit's
own KLayout antenna deck gives ``fg`` a ratio of 39.4 against its limit of
200 (rule Ant.b, summed up to TopMetal1), with no violation, from
``talus-gate antenna --kit sg13g2`` on the sized design.

The figures below come from ``signoff run signoff/autozero_sg13g2.toml`` on
the sized design (run of 2026-12-25 on eight cores, before the commit; CI
repeats it on every clone). DRC (the kit's KLayout deck), LVS, extraction,
the committed views and the fault passed, and 18 of the 23 items of the spec
check passed. The three rows of the supply and step benches are not measured,
and the two swing rows are missed at the hot corners. PSRR at 1 MHz, a
stretch row that gates nothing, is missed as well.

The step bench is built for SG13G2 but does not run in its sign-off. The
kit's ``cap_cmim`` puts 55 mOhm in series with each plate, and a free ``fg``
picks up the rounding of the currents through them. On the schematic at tt
the bench ran 74 s and left no relaxation that the post script could fit,
and a run on the extracted cell was stopped after 15 min. The same bench on
the schematic with ``cap_cmim_plain``, a copy of the kit's subcircuit without
the resistor (``studies/step/standin.py``, outside sign-off), ran in 4 s and
gave a fitted tau 1.66 % from the model's (0.516 against 0.507 s) and a step
response within 0.48 % of equation (11). Both rows stay in
``signoff/pending`` with a reason that names the capacitor model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst at the corners
     - Worst of 30 samples at tt
   * - midband gain
     - 19.5 to 20.5 dB
     - 19.81 dB (ff_hot) to 20.20 dB (sf_cold)
     - 20.09 to 20.14 dB
   * - midband gain, Ibias 20 % low and high
     - 19.5 to 20.5 dB
     - 19.80 dB (ff_hot, Ibias 20 % low) to 20.20 dB (sf_cold, Ibias 20 %
       low)
     - not sampled
   * - high-pass corner
     - below 1 Hz
     - 0.335 Hz (ff_hot)
     - 0.309 Hz
   * - PSRR at 10 kHz
     - 30 dB or more
     - 35.4 dB (ss_cold)
     - 38.1 dB
   * - PSRR at 10 kHz, Ibias 20 % low and high
     - 30 dB or more
     - 33.4 dB (ss_cold, Ibias 20 % high)
     - not sampled
   * - PSRR at 1 MHz (stretch)
     - 30 dB or more
     - 29.2 dB (ff_hot), missed
     - not sampled
   * - supply current
     - 2 uA or less
     - 1.58 uA (ff_hot)
     - 1.30 uA
   * - area
     - 10,000 um2 or less
     - 7686.5 um2
     - the same layout
   * - held current on ``fg``
     - 1 % of Itun0 or less
     - 0.00050 % (ss_cold)
     - 0.00036 %
   * - equilibrium shift of M1's source-drain voltage
     - 60 mV or less
     - 12.8 mV (fs_hot)
     - 2.4 mV
   * - voltage at ``ibias`` with Ibias +20 %
     - 0.2 V or more
     - 0.251 V (ss_cold)
     - not sampled
   * - net current into ``fg`` held 0.3 V low, Ibias 20 % low and high
     - 0 fA or more
     - 13.3 fA (sf_cold, Ibias 20 % high)
     - not sampled
   * - upward swing, bias 0.8 and 1.2
     - 100 mV or more
     - 36.4 mV (ff_hot, bias 1.2), missed
     - not sampled
   * - downward swing, bias 0.8 and 1.2
     - 100 mV or more
     - 35.2 mV (ff_hot, bias 0.8), missed
     - not sampled

The gain holds at every corner and both bias ends with 0.30 dB to spare at
the bottom of the window and 0.30 dB at the top. Thirty mismatch samples
with the seed 20261225, run outside CI (design review section 12.4), gave
19.765 to 19.867 dB at ff_hot, 19.744 to 19.865 dB at ff_hot with the bias
20 % low, 20.173 to 20.227 dB at ss_cold and 20.173 to 20.229 dB at
sf_cold, so mismatch leaves 0.24 dB at the bottom and 0.27 dB at the top,
more than the 0.15 dB that the design review asks. The gain spread
over the corners is 0.40 dB, against 0.69 dB with the Vsd0 of 0.22 V that
the hand-written design file used: the higher Vsd0 gives M1 more
source-drain voltage at the hot corners, where its open-loop gain set the
bottom of the window.

The swing rows still fail at the hot corners. From ss_cold to ff_hot the
rail ``vloc`` falls from 0.89 to 0.66 V (the loop's last runs), while M2's
drain ``mid`` rises, because the cascode gate diode Nw and M2c differ in
current density and their difference of gate voltages grows with
temperature. The loop's Vsd0
evens the two ends: with the bias 20 % high at ff_hot M1 leaves saturation
36 mV above the equilibrium, and with the bias 20 % low at ff_hot the
output has 35 mV above the floor. Every other run has 100 mV or more each
way but two, fs_hot with the bias high (41.9 mV up) and tt with the bias
high (80.9 mV up). The Vsd0 of 0.22 V gave 12.0 mV up and 81.4 mV down at
worst. A rail that drifts less with temperature is still the likely cure,
and the three rail designs tried at schematic level are recorded in section
12 of the design review.

The area is 7686.5 um2, 77 % of the limit, against 7972.1 um2 for the sizes
before the rail study, 8211.2 um2 for the hand-written design file (42 and 4
units of 4.0 um) and 8111.9 um2 for the loop's first design with four C2
units (41 and 4 units of 3.94 um). The capacitor array sets the area: the
floor plan keeps 3.4 um between bottom plates for TopMetal1 and rings the
array with dummies, so fewer, larger units need less room. Three C2 units
make 34 units on a 6 x 6 grid with 30 dummies (8 x 8 sites of 9.16 um),
against 45 units on 7 x 7 with 34 dummies (9 x 9 sites of 8.54 um). Two
faults of the floor plan showed on the way and are mended (design review
section 12.5): centred TopMetal1 lines came out 5 nm narrow where a unit of
4.555 um put the column centres between grid points (rule TM1.a), and such a
unit was extracted as 4.56 um.

7. Power-up
===========

At every power-up after the first, ``fg`` holds the charge it had when the
supply went down, and the loop must bring the output back to its equilibrium
by tunnelling and injection alone. The startup study
(``studies/startup/startup.py``, on the schematic at tt, ss_cold and ff_hot
with the bias at 200 nA, outside sign-off, SG13G2 with the resistor-free
capacitor copy of the step study) first powers each cell down
from its equilibrium with ``fg`` free, then powers it up from every node at
0 V and ``fg`` at that unpowered voltage plus an offset of -0.3 to +0.3 V. The
supply ramps over 0.1 ms at 1 ms and the bias over 0.1 s, either at once or
up to 5 s later. The edges were narrowed by three halvings between the grid's
last recovery and first latch. The results are listed below, with the time
from the start of the run after which ``out`` stays within 5 mV of its
equilibrium.

.. list-table::
   :header-rows: 1

   * - Kit, corner
     - Offsets that recover
     - First offset that latches
     - Recovery from -0.3 V
     - Longest bias delay that recovers
     - First delay that latches
   * - SKY130 tt
     - -0.3 to +0.1875 V
     - +0.200 V
     - 9.74 s
     - 4.125 s (settled at 11.82 s)
     - 4.25 s
   * - SKY130 ss_cold
     - -0.3 to +0.1875 V
     - +0.200 V
     - 9.88 s
     - 4.125 s (settled at 9.66 s)
     - 4.25 s
   * - SKY130 ff_hot
     - -0.3 to +0.200 V
     - +0.2125 V
     - 10.48 s
     - 4.125 s (settled at 11.15 s)
     - 4.25 s
   * - SG13G2 tt
     - -0.3 to +0.200 V
     - +0.2125 V
     - 14.26 s
     - 4.25 s (settled at 10.03 s)
     - 4.375 s
   * - SG13G2 ss_cold
     - -0.3 to +0.175 V
     - +0.1875 V
     - 14.20 s
     - 4.0 s (settled at 8.12 s)
     - 4.125 s
   * - SG13G2 ff_hot
     - -0.3 to +0.200 V
     - +0.2125 V
     - 14.47 s
     - 4.375 s (settled at 20.89 s)
     - 4.5 s

Every latch holds ``out`` at 0 V. With ``fg`` too high, M1 carries too little
current to inject, and tunnelling keeps raising ``fg``. Below equilibrium
every offset tried recovers, so at every corner run the capture range
reaches at least 0.3 V down and 175 mV up (the least, SG13G2 at ss_cold). With the bias absent, tunnelling
raises ``fg`` in the same way, so a bias more than 4.0 s after the supply can
latch the output on SG13G2 at ss_cold, and more than 4.125 s on SKY130. The
bias must therefore arrive within 4 s of the supply. Tunnelling is on from the
start in every run, and no run brought it up after the bias. Because the
latch comes from tunnelling acting without a bias, a tunnelling voltage
that comes up after the bias should remove the delay limit, but that order
was not simulated. The runs of each table row, their figures and the
runs that the solver stopped are in ``studies/startup/startup.results.md``.

The table holds for the charge kept from an earlier equilibrium. The same
study also ran at all five corners, each with its own bias_scale, from a
neutral ``fg`` (every node at 0 V) with the supply, the bias and the DC level
of ``in`` ramped together over 1 us or 10 ms. A neutral ``fg``, as at the
first power-up of a new part, settles with ``in`` at 0 V at every corner,
within 1.74 to 1.91 s of the start of the run on SKY130 and 3.57 to 8.48 s on
SG13G2. With ``in`` at 0.9 V, C1 lifts ``fg`` to about 0.83 V on SKY130 and
0.82 V on SG13G2 (tt, 10 ms ramp, 20 ms into the run), which turns M1 off, and
``out`` latches at 0 V at every corner on both kits. On SG13G2 the 1 us ramp
with ``in`` at 0.9 V could not be simulated at sf_cold and fs_hot (timestep
too small as the logic block powers up), and the 10 ms ramp latched there.

A lasting rise of the DC level of ``in`` from the equilibrium settles at every
corner up to +0.244 V on SKY130 and +0.175 V on SG13G2. A larger rise can
latch ``out`` at 0 V for good, and the first one that latches is +0.25 V at
ss_cold on SKY130 and +0.181 V at sf_cold on SG13G2. A lasting fall of 0.5 V
settles within 18.6 s on SKY130 and within 23.6 s on SG13G2 at tt, ss_cold
and sf_cold. At ff_hot and fs_hot on SG13G2, ``out`` was still 41 mV and
13 mV from its equilibrium 25 s after the fall, where the run ended.

8. Not covered
==============

The supply bench (PSRR with the logic block toggling, rejection from ``vss``),
noise, capacitor corners, resistance
extraction and mismatch away from tt have not been run on the SKY130 cell,
and the startup study ran on the schematic only.
The same holds for the SG13G2 cell, except that mismatch away from tt was run
once outside CI (section 6) and its step bench runs only outside sign-off.
Every FET card of the kit's combined library sets igcmod and
igbmod to 0, so gate leakage onto ``fg`` is not modelled, and the datasheet
cannot say how large it is.
