==========================================
autozero_amp: autozeroing floating-gate amplifier
==========================================

1. Design
=========

``autozero_amp`` is the autozeroing amplifier of "An Autozeroing Amplifier
Using pFET Hot-Electron Injection" (Hasler, Minch, Diorio, Mead), Figure 1,
drawn on SKY130 with 1.8 V devices. A pFET M1 with a floating gate drives
``out`` against an nFET current source M2 with its cascode M2c. C1 couples
``in`` to the floating gate ``fg`` and C2 feeds ``out`` back to it, so the
midband gain is close to -C1/C2. C1 is 21 and C2 is 2 units of one
4.85 x 4.85 um MIM capacitor, a ratio of 10.5 (20.4 dB), which the finite
open-loop gain and the capacitance of ``fg`` to ground bring to about 20.2 dB.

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
     - signal input, coupled through C1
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
     - 1.0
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
     - 2.0
     - 2.0
     - 1
   * - M1
     - floating-gate input, source on ``vloc``
     - pfet
     - 8.0
     - 3.0
     - 1
   * - N0
     - diode of M2's mirror, on ``nb``
     - nfet
     - 2.0
     - 8.0
     - 1
   * - M2
     - output current source
     - nfet
     - 2.0
     - 8.0
     - 1
   * - Nw
     - diode of the cascode gate, on ``ncg``
     - nfet
     - 1.0
     - 8.0
     - 1
   * - M2c
     - output cascode, drawn as two fingers of 10 um
     - nfet
     - 20.0
     - 1.0
     - 1

C1 and C2 are ``sky130_fd_pr__cap_mim_m3_1`` units of 4.85 x 4.85 um, 21 and
2 of them, in a 5 x 5 core with a ring of dummies tied to ``vss``. The four
bypass capacitors are 12 x 12 um. The floating gate runs on the capacitors'
top plates and metal4.

4. Testbench
============

The ac bench (``benches/sky130/ac.spice``, rendered from
``templates/ac.spice.j2``) feeds the cell from an ideal supply through 0.5 ohm
and 1 nH, shared with a static block of the kit's standard cells. Ibias comes
from a 1:1 nFET mirror of an ideal current, scaled by the parameter
``bias_scale``, and ``out`` carries 1 pF. The tunnelling source ``Btun`` and
the injection source ``Binj`` sit on ``fg`` and follow equations (1) and (5)
of the paper, with the drain term taken from M1's own source-drain voltage
``v(vloc) - v(out)``.

The operating point is found in two passes. In the first, ``fg`` is held on
the source ``Vhold`` with the exponential term of Is/Is0 switched off, and the
falling zero of the net floating-gate current is bracketed and bisected to
1 uV. In the second, ``fg`` is held through a 1e24 H choke, a short at DC and
open at every frequency of the ac runs, with the term switched on. The bench
nets that carry this are listed below.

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

The bench prints the figures below, each as ``name = value``. The sign-off
configuration lists ``vsd_shift_mv`` and ``hold_pct`` under ``as_printed``,
because both lie far below their limits and would otherwise be taken for a
figure that lacks its unit prefix.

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
     - current carried by the choke, as a share of Itun0; a small value
       shows that the operating point is the model's own equilibrium
   * - vsd_shift_mv
     - M1's equilibrium source-drain voltage from ``vsd_expected``
   * - open_loop_db
     - gain from ``fg`` to ``out`` at equilibrium, from a sweep of the held
       ``fg``
   * - swing_up_mv, swing_down_mv
     - how far ``out`` can move from equilibrium, each way, while the
       closed-loop gain stays within 19.5 to 20.5 dB
   * - c2_fit_up_pct, c2_fit_down_pct
     - the feedback capacitance fitted on each side, as a share of the drawn
       C2
   * - fg_low_net_fa
     - net current into ``fg`` held 0.3 V below equilibrium; a positive value
       drives it back up

The swing comes from the same sweep of the held ``fg``. Along each side the
closed-loop gain is 1/(C2/C1 + (C1+C2+Cfg)/(C1*A)), with A the slope of the
sweep. Its two capacitor ratios are fitted to the gain measured at
equilibrium and at the point of that side where A has halved, so the coupling
from ``fg`` to ``out`` beyond the drawn C2 is counted. The swing ends where
that gain leaves the window of the gain row.

The model parameter Vsd0 = 0.41 V sets where the output rests. It was chosen
on the schematic at fs_hot, where the output range inside the gain window is
narrowest (0.244 to 0.687 V), so that the equilibria with Ibias 20 % low and
20 % high sit evenly inside it.

5. Results
==========

The figures below are those of the sign-off run on the extracted layout
named in the caption. Each is the worst over the five locked corners (tt,
ss_cold, ff_hot, sf_cold, fs_hot), and the swing over both ends of the bias
range at each corner.

The run was ``signoff run signoff/autozero_sky130.toml`` at commit
``1aa497e``, on 8 cores. Mismatch rows were judged on 30 samples at tt. Its
verdict was SIGNOFF OPEN, because the supply and step benches are not built
yet, so their three rows are unmeasured and the cell is not signed off.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst at the corners
     - Worst of 30 samples at tt
   * - midband gain
     - 19.5 to 20.5 dB
     - 20.11 dB (ff_hot) to 20.26 dB (ss_cold)
     - 20.19 to 20.21 dB
   * - high-pass corner
     - below 1 Hz
     - 0.335 Hz (ff_hot)
     - 0.289 Hz
   * - PSRR at 10 kHz
     - 30 dB or more
     - 55.7 dB (sf_cold)
     - 57.9 dB
   * - PSRR at 1 MHz (stretch)
     - 30 dB or more
     - 37.0 dB (sf_cold)
     - not sampled
   * - supply current
     - 2 uA or less
     - 1.42 uA (ff_hot)
     - 1.23 uA
   * - area
     - 10,000 um2 or less
     - 3527.6 um2 (59.0 x 59.8 um)
     -
   * - held current on ``fg``
     - 1 % of Itun0 or less
     - 0.0002 %
     - 0.009 %
   * - vsd_shift_mv
     - 60 mV or less
     - 6.4 mV (ff_hot)
     - 1.9 mV
   * - swing up, Ibias 20 % low and high
     - 100 mV or more
     - 163.0 mV (ff_hot, Ibias 20 % high)
     - not sampled
   * - swing down, Ibias 20 % low and high
     - 100 mV or more
     - 167.3 mV (fs_hot, Ibias 20 % low)
     - not sampled
   * - voltage at ``ibias``, Ibias 20 % high
     - 0.2 V or more
     - 0.331 V (sf_cold)
     - not sampled
   * - net current into ``fg`` held 0.3 V low
     - above 0
     - 26.2 fA (fs_hot)
     - not sampled

The same run printed the figures below at the five corners with their own
bias. They are not rows of the specification.

.. list-table::
   :header-rows: 1

   * - Corner
     - out (V)
     - vloc (V)
     - open loop (dB)
     - bandwidth (kHz)
     - fitted C2 (% of drawn)
   * - tt
     - 0.668
     - 1.078
     - 56.4
     - 24.7
     - 100.2 and 100.8
   * - ss_cold
     - 0.723
     - 1.178
     - 58.8
     - 23.8
     - 100.1 and 100.6
   * - ff_hot
     - 0.554
     - 0.929
     - 53.2
     - 24.9
     - 100.2 and 101.2
   * - sf_cold
     - 0.753
     - 1.209
     - 58.5
     - 24.3
     - 100.2 and 100.8
   * - fs_hot
     - 0.525
     - 0.900
     - 53.2
     - 24.4
     - 100.2 and 100.9

The antenna ratio of ``fg`` from ``make antenna`` on the same layout is 31.4
against the kit's limit of 400, on metal4.

6. Not covered
==============

The supply bench (PSRR with the logic block toggling, rejection from ``vss``),
the step bench (tau and equation (11)), the startup study, noise, capacitor
corners, resistance extraction and mismatch away from tt have not been run on
this cell. Every FET card of the kit's combined library sets igcmod and
igbmod to 0, so gate leakage onto ``fg`` is not modelled, and the datasheet
cannot say how large it is.
