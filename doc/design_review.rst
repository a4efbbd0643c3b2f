=====================================
autozero_amp: design review findings
=====================================

1. Scope
========

The plan of the cell was reviewed once before any design work, by reading and
hand calculation. A second set of cases was raised later from the plan and the
specification alone. This table records, for every finding and case, the
failing case, its severity, the fix or the reason for none, and the test or run
that covers it. A test named here is a file under ``tests/``. A run named here
is ``signoff run signoff/autozero_sky130.toml`` (the sign-off run) or a row of
``signoff/pending`` where the part is not built yet.

2. First review
===============

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Is/Is0 built from M1's weak-inversion law with Vsg fixed at the typical
       corner reads a threshold shift as a change of current. At ff_hot and
       ss_cold the equilibrium output leaves the output range.
     - serious
     - Is/Is0 = bias_scale*exp((Vsg - Vsg_q)/(n*UT)) with Vsg_q read in the
       same run's first pass and UT at the run's temperature
       (``talus_gate/model.py``).
     - ``tests/test_model.py::test_threshold_shift_read_in_the_same_run``
       (a 100 mV threshold shift seen in Vsg and Vsg_q together moves the
       equilibrium by less than 10 mV, where a fixed reference moves it by
       more than 0.5 V). The sign-off rows ``vsd_shift_mv_corners`` and
       ``vsd_shift_mv`` (M1's source-drain voltage at most 60 mV from
       Vsd0 - Vinj*alpha*ln(bias_scale)) at every locked corner and on 30
       mismatch samples of the extracted layout.
   * - 2
     - The input step drives the SG13G2 output below the floor of M2 and M2c,
       and the response departs from equation (11) by more than the 5 % row.
     - serious
     - The step is set per kit so that the output stays 100 mV inside its
       swing. The step bench prints vout_min_v and vout_max_v.
     - Not built yet. Pending rows ``autozero_sky130:spec:step_error_pct``
       and ``autozero_sg13g2:*``.
   * - 3
     - The 1e24 H hold can carry a forced operating point through every row.
     - serious
     - The first pass fails the run when the net floating-gate current has no
       falling zero with the output in range. The row ``hold_pct`` bounds the
       held current.
     - ``tests/test_ac_bench.py``: ``test_hold_resolves_either_side_of_one_percent``
       (a held current of 0.99 % and 1.01 % of Itun0 is printed as such),
       ``test_no_zero_in_range_fails`` (Vd0 moved by 0.6 V) and
       ``test_zero_outside_the_output_range_fails`` (a zero just above and
       just below the output range). The sign-off rows ``hold_pct`` (30
       mismatch samples) and ``hold_pct_corners`` (every locked corner).
   * - 4
     - CI time on a 2-core machine, driven by the supply bench ringing on
       0.5 ohm and 1 nH.
     - serious
     - Decap cells in the logic block, a window of two whole periods, one
       supply run timed before the bench enters sign-off, the operating point
       by bisection.
     - The whole of ``.ci/run`` pinned to two cores (``taskset -c 0,1``):
       see section 5. The supply bench is not built yet (pending row
       ``autozero_sky130:spec:psrr_10k_toggling_db``), so its run is not timed.
   * - 5
     - The model's tau from drawn values leaves out M1's gate-drain overlap and
       the extracted coupling from fg to out.
     - moderate
     - C2eff = C1/|Av| from the same run's gain (``model.tau_model``).
     - ``tests/test_model.py::test_tau_hand_calculation`` (100 fF, 0.25 V and
       50 fA give 0.500 s) and ``test_tau_model_takes_c2_from_the_gain``.
       ``tests/test_ac_bench.py::test_figures_against_hand_calculations``
       holds the ac bench's corner to 1/(2*pi*tau) with C2 as C1/|Av|, within
       5 %. The step bench is not built yet (pending row
       ``autozero_sky130:spec:tau_error_pct``).
   * - 6
     - A 1 mV sweep of fg misses the in-range window when the open-loop gain
       passes 54 dB.
     - moderate
     - A 50 mV sweep brackets the falling zero of the net current, bisection
       narrows it to 1 uV and one interpolation step ends it.
     - ``tests/test_ac_bench.py::test_first_pass_lands_on_the_computed_equilibrium``
       (pass 1 at tt on SKY130 lands within 1 mV of the equilibrium that
       ``vloc - model.equilibrium_vsd`` gives from the same V(fg)).
   * - 7
     - Start-up is not covered. Outside the capture range or with a late bias
       the output latches at a rail.
     - moderate
     - A startup study bench and a datasheet statement of the capture range.
     - ``studies/startup/startup.py`` (section 14), datasheet section 7.

3. Second review
================

The cases of the second review are listed below. Each was checked with the
shortest simulation that shows it, on SKY130 at one corner of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With fg 0.3 V low and out at vloc, the plan's Is/Is0 rises as
       exp(0.27/(n*UT)) although M2 still sets M1's current. The modelled
       injection then swamps tunnelling and the output latches high, where the
       circuit would recover. The case held: with the plan's expression the
       net floating-gate current at that point is about -10 pA, with the
       capped one +30 fA.
     - serious
     - Is/Is0 is capped at bias_scale when Vsg rises above Vsg_q and keeps the
       exponential for a falling Vsg (``model.source_ratio`` and the
       B-source of ``model.spice_sources``).
     - ``tests/test_model.py::test_source_ratio_capped_when_vsg_rises`` and
       ``test_out_at_vloc_recovers_by_tunnelling``;
       ``tests/test_ac_bench.py::test_fg_low_recovers_by_tunnelling`` and
       ``test_uncapped_source_term_latches``. The sign-off row
       ``fg_low_recovery_fa`` holds the net current into fg, with fg 0.3 V
       below equilibrium, positive at every corner. The capture range itself
       belongs to the startup study (section 14).
   * - 2
     - No bench prints V(ibias), and the corner that leaves the least
       compliance (slow, cold, lowest supply, Ibias +20 %) is not among the
       locked corners. On SG13G2 the plan's margin is 6 mV.
     - serious
     - The ac bench prints vibias_v. The sign-off run holds it at 0.2 V or
       more at every locked corner with Ibias 20 % high (row
       ``ibias_compliance_v``), which includes ss, -40 C and the lowest supply.
     - ``tests/test_ac_bench.py::test_bias_compliance_at_slow_cold_low_supply_high_bias``
       (schematic, 0.36 V on SKY130) and the sign-off row
       ``ibias_compliance_v``. The sizing loop holds the same row with a
       margin of 0.05 V at every run (section 7). For SG13G2 the rule is
       written into the pending row ``autozero_sg13g2:*``.

4. Third review
===============

The landed SKY130 cell was then tried as a new user would, run at the corners
in transients, and read as a layout. Those cases, and the findings of the
review of the plan's changes that followed, are listed below. Where the fix
belongs to a bench or study that is not built yet, the table names its
pending row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The locked limits files gained the five rows that hold each sampled
       figure at every corner, under the names of the project's own rows, and
       sign-off refuses a row name twice.
     - moderate
     - Both locked files copied over ``signoff/`` by ``rsync`` and the five
       rows of the same names deleted from ``signoff/autozero_sky130.toml``.
     - ``signoff lock`` (LOCK PASS) and the lock check of the sign-off run.
   * - 2
     - On a fresh clone with an empty home folder, ``make test`` stopped at
       once with "No module named pytest", because only ``.ci/run`` made the
       virtual environment.
     - serious
     - ``make`` makes ``.venv`` with the test extra when it is missing or
       older than ``pyproject.toml``, and ``.ci/run`` calls plain
       ``make test``.
     - ``.ci/run`` on a fresh clone with an empty home folder (section 5).
   * - 3
     - ``talus-gate build --design FILE`` with M1 w = 8.0013 hung in
       ``layout.fingers`` (the loop ends near 1.6e9 fingers). l = 3.0013
       exited 0 and reached Magic, and with ``--no-layout`` the off-grid
       width reached the netlist. A design file outside the repository ended
       in a Jinja2 traceback, because the templates were looked up in the
       working folder.
     - moderate
     - The design reader holds every drawn length and each finger's width to
       the kit's manufacturing grid (``Kit.grid``, 5 nm on SKY130) and exits
       with status 2 and one line naming the file, the key and the grid. The
       finger count is ``ceil(w/10 um)`` and every loop of the layout writer
       has a count bound. The templates and ``build/`` belong to the tree that
       holds the package.
     - ``tests/test_build.py``: ``test_off_grid_design_writes_nothing``,
       ``test_design_one_grid_step_over_builds``,
       ``test_garbled_length_writes_nothing``,
       ``test_design_outside_the_root_builds_from_anywhere`` and
       ``test_off_grid_design_outside_the_root_writes_nothing``, with inputs
       in ``tests/cases/``. ``tests/test_design.py`` and the count bounds in
       ``tests/test_layout.py``.
   * - 4
     - Sign-off runs no antenna rules and ``fg`` has no diode (finding 16 of
       the second round). A smaller M1 or a longer ``fg`` route would pass CI
       unseen.
     - moderate
     - ``make antenna`` runs Magic's ``antennacheck`` with the SKY130 tech on
       every built layout, in ``make all`` and ``make test``. It fails on any
       violation and on output it cannot read, and prints the ratio of
       ``fg``. It was 31.4 against 400 on metal4 for the hand-sized cell of
       this round, and is 61.1 for the sized cell (section 9).
     - ``tests/test_antenna.py`` (parser cases, the small-M1 copy flagged,
       its ratio against 31.4 x 24/1.5 and against the side area of ``fg``'s
       metal4). The sign-off fault ``tests/faults/small_m1.patch`` (M1 at
       0.6/2.5 um, ratio 501.8).
   * - 5
     - The injection drain term was taken against ground while M1's source
       sits on ``vloc``, which falls by 0.28 V from the cold to the hot
       corners. At fs_hot the output could rise only 60 mV before the
       open-loop gain halved, and a 20 mV input step gave 18.2 dB on its
       rising side (findings 8 to 10 of the second round).
     - serious
     - Injection from M1's source-drain voltage against Vsd0
       (``model.injection``). Vsd0 = 0.41 V puts the equilibria at both ends
       of the bias range evenly inside the output range where the gain holds
       at fs_hot, the narrowest corner. The swing bench (the ac bench
       before section 9) prints ``swing_up_mv`` and ``swing_down_mv`` from
       a held-fg sweep, and the
       shift rows are recast on the source-drain voltage
       (``vsd_shift_mv``).
     - Sign-off rows ``swing_up_mv`` and ``swing_down_mv`` (100 mV or more at
       every corner with Ibias 20 % low and high), ``vsd_shift_mv`` and
       ``vsd_shift_mv_corners``. Faults ``tests/faults/low_vsd0.patch`` and
       ``high_vsd0.patch``. ``tests/test_swing.py``: made-up amplifiers with
       unequal sides in both orders, an edge on each limit of the window, and
       the swing against a staircase transient at fs_hot. The swing at every
       corner before and after the change is in section 6.
   * - 6
     - The design file and the README pointed to a device table that exists
       only in the plan.
     - minor
     - ``doc/autozero_amp.rst``: the design, ports, devices, bench figures and
       the last sign-off figures.
     - ``tests/test_datasheet.py`` holds the device table equal to the
       design file.
   * - 7
     - With ``fg`` held through the 1e24 H choke in a transient, V(fg) moves
       in steps of about 1 mV and ``out`` wanders by 46 mV (finding 11).
     - serious
     - The step bench releases ``fg`` from the pass-2 operating point and
       tightens the tolerances.
     - Not built yet. Pending rows ``autozero_sky130:spec:tau_error_pct`` and
       ``autozero_sky130:spec:step_error_pct``.
   * - 8
     - The exponential region of equation (12) is 5 % off at a 100 mV jump
       (finding 12).
     - moderate
     - step_error_pct is judged against equation (11).
     - Not built yet. Pending row ``autozero_sky130:spec:step_error_pct``.
   * - 9
     - Ripple on ``vss`` moves ``vloc`` one for one through Psh, and with
       ``in`` referred to the bench's ground the rejection is -0.8 dB
       (finding 13).
     - moderate
     - The supply bench refers ``in`` to the cell's ``vss``, gives ``vss`` a
       shared return and prints the rejection from ``vss``.
     - Not built yet. Pending row
       ``autozero_sky130:spec:psrr_10k_toggling_db``.
   * - 10
     - Pb (W 1) carries 0.75 of P0's current (W 2), not 0.5, and with an
       exact half M2's drain-source voltage falls to 0.110 V at sf_cold
       (finding 14).
     - moderate
     - Every mirror is drawn from one unit device, and the floor plan holds
       one P0, Pn, Pb, N0 and M2, so every ratio is one unit to one and Pb
       carries P0's whole current. Nw is sized by the sizing tool for M2's
       drain-source voltage (section 7).
     - ``tests/test_sizing.py::test_supply_current_from_unit_counts`` (hand
       calculation of the current from the counts) and the sizing loop's row
       ``vds_m2_v``, 0.1 V plus 0.01 V at every run (least 0.151 V at
       sf_cold in the sizing report ``designs/sky130/autozero_amp.sizing.md``).
   * - 11
     - The capture range above equilibrium shrinks to 135 to 150 mV at
       ss_cold and at 125 C, so a bias more than about 3.5 s late can latch
       the output low (finding 15).
     - moderate
     - The startup study prints the longest bias delay that still recovers
       at each corner.
     - ``studies/startup/startup.py`` (section 14). The capture range above
       equilibrium came to 175 to 200 mV and the longest delay that recovers
       to 4.0 to 4.375 s, against the plan's 135 to 150 mV and 3.5 s.

5. CI time of the first SKY130 cell
====================================

Section 9 replaces these figures. The whole of ``.ci/run`` was run on a fresh
clone of commit ``daf19d6``,
pinned to two cores with ``taskset -c 0,1``, with an empty home folder and a
copy of the locked files beside the clone. The times it printed are listed
below.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - pytest (306 tests and 2 listed misses, three of which run the sizing
       tool on the variants)
     - 378 s
   * - sizing of the cell by ``make build``
     - 140 s
   * - sign-off spec check (45 runs of the ac bench on the extracted layout)
     - 661 s
   * - sign-off faults check (four faults: the doubled C2 on 30 samples,
       the two Vsd0 faults on 10 runs each, the small M1 by the antenna
       check)
     - 750 s
   * - ``.ci/run`` in all
     - 1941 s

The limit is 50 minutes on two cores. The fault copies keep the sized design
of ``build/``, so they do not size again. The supply bench, which the first
review expected to dominate, is not built yet, so this time leaves it out.

6. Output swing before and after the source-drain form
======================================================

The ac bench was run on the schematic at every locked corner with Ibias 20 %
low and 20 % high, through ``benches.simulate_ac`` outside sign-off, with the
swing block of commit ``275f14b`` (a held-fg sweep of +/-4 mV in 4 uV steps).
The first table is the model of commit ``6fc2785``, with the drain term
against ground and Vd0 = 0.60 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - bias_scale
     - out (V)
     - open loop (dB)
     - swing up (mV)
     - swing down (mV)
   * - tt
     - 0.8
     - 0.551
     - 58.1
     - 336.4
     - 366.5
   * - tt
     - 1.2
     - 0.640
     - 57.1
     - 267.0
     - 446.7
   * - ss_cold
     - 0.8
     - 0.555
     - 60.5
     - 467.3
     - 401.7
   * - ss_cold
     - 1.2
     - 0.645
     - 59.9
     - 393.5
     - 483.3
   * - ff_hot
     - 0.8
     - 0.545
     - 52.8
     - 148.7
     - 316.7
   * - ff_hot
     - 1.2
     - 0.635
     - 49.8
     - 84.9
     - 393.1
   * - sf_cold
     - 0.8
     - 0.554
     - 60.3
     - 498.3
     - 404.5
   * - sf_cold
     - 1.2
     - 0.644
     - 59.7
     - 424.4
     - 486.1
   * - fs_hot
     - 0.8
     - 0.546
     - 51.6
     - 118.8
     - 314.1
   * - fs_hot
     - 1.2
     - 0.635
     - 47.9
     - 55.3
     - 389.3

The second table is commit ``275f14b``, with the drain term from M1's
source-drain voltage and Vsd0 = 0.41 V. The shortage moved from the rising
side at the hot corners (55.3 mV at fs_hot with Ibias 20 % high) to neither
side: the least is 165.3 mV upward and 167.5 mV downward, both at fs_hot. A
first try with Vsd0 = 0.532 V, which centres the output in its range at tt,
left 40 mV downward at fs_hot with Ibias 20 % low (measured with an earlier
form of the swing block that took C2/C1 from the drawn units), so Vsd0 was
taken from the narrowest corner instead.

.. list-table::
   :header-rows: 1

   * - Corner
     - bias_scale
     - out (V)
     - open loop (dB)
     - swing up (mV)
     - swing down (mV)
   * - tt
     - 0.8
     - 0.602
     - 57.4
     - 284.1
     - 418.7
   * - tt
     - 1.2
     - 0.721
     - 55.3
     - 185.5
     - 528.3
   * - ss_cold
     - 0.8
     - 0.723
     - 58.9
     - 298.0
     - 570.2
   * - ss_cold
     - 1.2
     - 0.837
     - 57.0
     - 199.5
     - 676.2
   * - ff_hot
     - 0.8
     - 0.429
     - 55.6
     - 264.8
     - 200.1
   * - ff_hot
     - 1.2
     - 0.554
     - 53.2
     - 165.5
     - 312.7
   * - sf_cold
     - 0.8
     - 0.753
     - 58.6
     - 298.3
     - 603.5
   * - sf_cold
     - 1.2
     - 0.867
     - 56.7
     - 199.9
     - 709.2
   * - fs_hot
     - 0.8
     - 0.400
     - 55.6
     - 264.5
     - 167.5
   * - fs_hot
     - 1.2
     - 0.525
     - 53.3
     - 165.3
     - 280.2

7. Sizing tool
==============

``talus-gate size`` now writes ``designs/sky130/autozero_amp.toml`` from
``specs/autozero_amp.toml``. It sizes a first cut from gm/Id tables that it
makes with ngspice DC sweeps of the kit's devices, then runs the schematic ac
bench at the five locked corners and at both ends of the bias range (eleven
runs an iteration) until every row holds with its margin. The parts of the
findings that fell to the sizing tool, and the tests and runs that cover them,
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - Finding or rule
     - What the tool does
     - Test or run
   * - Vsd0 from the narrowest corner (second round, finding 9)
     - Each iteration moves Vsd0 by half the difference between the
       narrowest downward and the narrowest upward swing over all eleven
       runs, which puts the narrowest corner in the middle.
     - ``tests/test_sizing.py::test_centring_in_both_orders``. The sizing
       report gives 149.8 mV upward (ff_hot, Ibias 20 % high) and 156.2 mV
       downward (fs_hot, Ibias 20 % low) on the schematic, and the sign-off
       run of commit ``ef30cc4`` 149.3 and 157.9 mV on the extracted layout.
   * - Swing rows in the loop (finding 9)
     - The project's rows of ``signoff/autozero_sky130.toml`` are read into
       the loop, so swing_up_mv and swing_down_mv are held at 100 mV plus
       20 mV at both bias ends at every corner.
     - ``tests/test_sizing.py::test_each_loop_row_at_its_margin`` (every row
       just inside and just past its margin).
   * - Cascode gate with temperature (finding 9)
     - Nw is the shortest tabulated length that leaves M2 its drain-source
       voltage at every corner, which keeps ``ncg`` as low as that allows at
       hot (0.744 V cold, 0.677 V hot by the tables). A single diode cannot
       hold ``ncg`` flat, because its gate voltage falls with temperature.
     - The loop row ``vds_m2_v`` (least 0.151 V at sf_cold in the sizing
       report). Not held flat, and not a row.
   * - Mirrors by unit count (finding 14)
     - Every ratio is one unit to one, as in section 4, item 10.
     - ``tests/test_sizing.py::test_supply_current_from_unit_counts``.
   * - Bias compliance (second review, case 2)
     - The first cut takes the narrowest pFET unit that leaves 0.3 V at the
       ``ibias`` pin by the tables, and the loop holds the row at 0.2 V plus
       0.05 V.
     - 0.331 V at sf_cold with Ibias 20 % high, both in the sizing report and
       in the sign-off run.
   * - Bad specifications
     - A garbled file, a missing row, a limit of the wrong type, the made-up
       kit nokit, a gain of 60 dB and a supply current of 0.1 uA each end with
       exit status 2 and one line, and nothing under ``designs/`` changes.
     - ``tests/test_size_command.py`` and ``tests/test_spec.py``.
   * - Deterministic sizing
     - The same specification gives a byte-identical design file and report.
     - The sign-off check ``rebuilt`` compares the committed design file and
       report with the ones that ``make build`` has just sized.

8. SG13G2 cell
==============

The SG13G2 cell is drawn by the same floor plan as the SKY130 cell, through a
kit part of its own (``talus_gate/layout/sg13g2.py``), and signed off in CI by
``signoff/autozero_sg13g2.toml``. The findings that bear on this kit, and the
tests and runs that cover them, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - Finding or rule
     - What was done
     - Test or run
   * - Gate leakage of the thin-oxide pFET onto ``fg``
     - Every pFET is ``sg13_hv_pmos``. Its model has no gate-current term,
       which the datasheet states.
     - The netlist ``cells/sg13g2/autozero_amp.spice``, held equal to the
       rebuilt one by the sign-off check ``rebuilt``.
   * - Bias compliance at ss, -40 C, 1.08 V with Ibias +20 %
     - The sizing loop holds the row at 0.2 V plus 0.05 V at every corner
       with the bias 20 % high, and the sign-off row holds it on the
       extracted cell.
     - 0.251 V at ss_cold with Ibias 20 % high in the whole sign-off of
       ``4a726b1`` in CI (section 9.3), as in the partial sign-off of
       ``ca82f13``.
   * - Swing of 100 mV each way at every corner and both bias ends
     - Not met. Three rail designs were tried (section 12), and the two rows
       stand in ``signoff/pending`` with their figures.
     - The sign-off rows ``swing_up_mv`` (37.3 mV at ff_hot with the bias
       20 % high) and ``swing_down_mv`` (36.1 mV at ff_hot with the bias
       20 % low) on the sized design.
   * - Sizing by the tool
     - Met with six of the loop's margins short. The kit's rules take the
       cascode and first Vsd0 of rail attempt 1 (section 12.3), and ``talus-gate
       size --kit sg13g2`` ends after four iterations with the design file
       and report that CI rebuilds and holds equal. A loop that does not
       settle keeps the closest iteration (section 12.3).
     - The sign-off check ``rebuilt`` on ``designs/sg13g2/autozero_amp.toml``
       and its report; ``signoff/pending`` rows
       ``sizing:specification:sg13g2_*``; ``tests/test_sizing.py``, the
       tests named ``test_closest_*``.
   * - The loop's schematic gain below the extracted gain
     - The loop's runs carry ``fg``'s extracted couplings and
       ``pre_layout=0`` (section 12.3).
     - ``tests/test_sizing.py::test_fg_couplings_follow_the_unit_counts`` and
       ``test_every_transistor_as_extracted_and_nothing_else``; the sign-off
       of the sized design against the sizing report, section 12.3.
   * - DC convergence of the benches at -40 C
     - The SG13G2 flip-flops of the logic block are held in reset while the
       clock is static. Their latches otherwise left ngspice with no
       operating point at ss_cold.
     - ``tests/test_sg13g2_bench.py``.
   * - Held current under the MIM model's rounding
     - The held current and the search read the model's sources, not the
       held source.
     - ``tests/test_ac_bench.py::test_held_current_from_the_sources_against_the_model``
       and ``test_hold_resolves_either_side_of_one_percent``.
   * - Substrate ties within 20 um of every N+ area (LU.b)
     - Every nFET sits in its own p+ ring, and the floor plan refuses a
       layout whose farthest N+ point lies more than 20 um from a tie.
     - ``tests/test_layout.py`` (cases at 19.99, 20.00 and 20.01 um). The
       rule script of the project is not built yet (``rules:sg13g2``).
   * - One MIM layer
     - The bypass capacitors sit in a row beside the array.
     - Sign-off DRC and LVS of the built cell.
   * - Antenna ratio of ``fg``
     - The kit's KLayout antenna deck runs on every built layout, and the
       ratio of ``fg`` is printed.
     - ``make antenna``: 45.8 against 200 (Ant.b up to TopMetal1) on the
       committed design, and ``tests/test_antenna_sg13g2.py``.
   * - Doubled C2 must fail the gain row
     - ``tests/faults/sg13g2_double_c2.patch`` is a [[fault]] entry of the
       SG13G2 sign-off.
     - The sign-off check ``faults`` in CI.

9. CI time on two cores
=======================

The whole of ``.ci/run`` took 52 min 15 s on eight shared cores at commit
``cb7ed78``, with both kits. Nearly all of it was ac runs on the extracted
cells, 45 a kit for the rows and 30 to 50 more for the faults. The time and
the repairs that followed are recorded here.

9.1 Where the time went
-----------------------

One ac run of ``cb7ed78`` at tt on each extracted cell was timed alone on
this 8-core machine, with sign-off's start-up file (``ngbehavior=hsa`` on
SKY130) and a time stamp before each analysis. The seconds of each analysis
are listed below. The same decks with the logic block cut to four stages
follow, and then the two decks of the present benches.

.. list-table::
   :header-rows: 1

   * - Analysis
     - SKY130, 16 stages
     - SG13G2, 16 stages
     - SKY130, 4 stages
     - SG13G2, 4 stages
   * - pass 1, sweep of the held ``fg`` in 50 mV steps
     - 4.27
     - 1.38
     - 0.91
     - 0.34
   * - pass 1, bisection (16 and 15 operating points)
     - 2.90
     - 8.79
     - 0.57
     - 3.04
   * - pass 1, interpolated point, and pass 2
     - 0.33
     - 0.97
     - 0.08
     - 0.41
   * - ac from ``in`` and from the supply
     - 0.66
     - 1.18
     - 0.19
     - 0.53
   * - held-``fg`` sweep of the swing, 201 points
     - 16.91
     - 1.82
     - 3.36
     - 0.63
   * - ac at the two half-gain points
     - 0.37
     - 1.14
     - 0.11
     - 0.41
   * - ``fg`` held 0.3 V low
     - 0.15
     - 0.56
     - 0.04
     - 0.26
   * - whole run, user time
     - 20.3
     - 13.9
     - 5.6
     - 6.0

Two things set the cost. Under the HSPICE mode a dc sweep point costs as
much as an operating point from scratch on SKY130 (about 0.1 s against
0.006 s without it), so the 201-point swing sweep was most of each SKY130
run. On SG13G2 every operating point needs dynamic gmin stepping, and the
sixteen flip-flops of the logic block were most of its cost: the same deck
without the logic block solved each operating point in 10 to 20 ms. The
logic block is static in every bench built so far and changes no printed
figure, so it was cut to four stages (datasheet, section 4).

The decks of commit ``4a726b1``, at tt on the same extracted cells and timed
the same way, cost the seconds below. The first pass now walks from Vfg0 and
bisects only to 200 uV before regula falsi (11 rounds at tt on both kits).

.. list-table::
   :header-rows: 1

   * - Deck
     - SKY130
     - SG13G2
   * - ac bench, whole run
     - 1.1
     - 4.2
   * - swing bench, whole run
     - 4.6
     - 5.1
   * - of which the swing sweep
     - 3.4
     - 0.7

9.2 Figures moved to the runs that judge them
---------------------------------------------

The ac bench of ``cb7ed78`` computed the swing, the open-loop gain, the
fitted C2 and the recovery from a low ``fg`` in every one of its 45 runs a
kit, while only the ten runs at the ends of the bias range judge the swing.
These figures now come from the swing bench, which sign-off runs only at both
ends of the bias range at every corner. The recovery row
``fg_low_recovery_fa`` was judged at the five corners with their own bias.
It is now judged at both ends of the bias range at every corner, which holds
the four corners whose own bias is an end and brackets the nominal bias of
tt, and runs on the swing bench's ten runs. The doubled-C2 fault of each kit
is shown on ``spec:gain_db_corners`` (five runs) in place of
``spec:gain_db`` (30 samples), and the two Vsd0 faults stay on the swing
rows, whose runs are now the swing bench's ten.

The moved figures were compared with those of the earlier deck, which is a
second simulation. In the sign-off of ``4a726b1`` (section 9.3) the swing
figures of the SG13G2 cell at the ends of the bias range were 0 and 0 mV at
ff_hot with the bias 20 % low, 23.4 and 24.4 mV at ff_hot with the bias 20 %
high, 30.1 mV up at fs_hot with the bias high, 15.3 mV down at fs_hot with
the bias low, 70.3 mV up at tt with the bias high and 93.0 and 94.5 mV up at
sf_cold and ss_cold with the bias high, the figures that the ac bench of
``cb7ed78`` gave in its CI sign-off. On SKY130 the narrowest swings were
149.3 mV up (ff_hot, bias high) and 157.9 mV down (fs_hot, bias low), and the
recovery current at ff_hot with the bias high 25.47 fA, against 149.3, 157.9
and 25.5 fA from the ac bench in the sign-off of ``ef30cc4``. At every run
but two the upward and downward swings differ by 46 mV or more, so a swapped
edge would not pass this comparison. The two are SG13G2 at ff_hot, with 0
and 0 mV (bias low) and 23.4 and 24.4 mV (bias high). The staircase transient of
``tests/test_swing.py`` checks the swing bench's figure against an
independent simulation at fs_hot with the bias 20 % low on the schematic.

A search of the swing edges by bisection, with an ac analysis at each held
point, was tried first. It gave the same swings to 0.9 mV at tt with the
bias 20 % low and high on both extracted cells, but an operating point from scratch at a held point 1.06 mV
above the equilibrium failed to converge in one run of the SG13G2 sizing
loop (ss_cold, Ibias 20 % high), where a point of the dc sweep starts from
the one before it. The sweep was kept.

9.3 The whole run
-----------------

The whole of ``.ci/run`` was run on a fresh clone with an empty home folder
and a copy of the locked files beside the clone, pinned to two cores with
``taskset -c 0,1``, before and after the changes of this section. The clone
of ``cb7ed78`` ran on cores 4 and 5 at the same time as other work on this
machine, and fails the lock check, because the locked limits have gained the
two bias-end rows since, so its sign-off verdict is SIGNOFF FAIL although
every check ran. The clone of ``079de84`` (the first commit with the SG13G2
sizing in CI) ran on cores 0 and 1 while sign-off and sizing runs of this
session used the other cores; the clone of ``d413a6b`` (the three-unit C2)
ran on cores 0 and 1 with the rest of the machine idle. The clone of
``367199d`` (the step bench in sign-off) ran on cores 0 and 1 while the
startup study ran on cores 2 to 7, and the clone of ``d0d2a02`` (the startup
study added, outside CI) ran on cores 0 and 1 with the rest of the machine
idle. All four exited with status 0, with both kits at SIGNOFF OPEN. The times they printed are listed below.

.. list-table::
   :header-rows: 1

   * - Step
     - ``cb7ed78``, two cores
     - ``4a726b1``, two cores
     - ``079de84``, two cores
     - ``d413a6b``, two cores
     - ``367199d``, two cores
     - ``d0d2a02``, two cores
   * - pytest
     - 388 s (391 tests)
     - 124 s (444 tests)
     - 108 s (457 tests)
     - 131 s (464 tests)
     - 145 s (485 tests, 2 listed misses)
     - 120 s (485 tests, 2 listed misses)
   * - sizing of the SKY130 cell
     - 157 s
     - 37 s
     - 37 s
     - 44 s
     - 41 s
     - 42 s
   * - sizing of the SG13G2 cell
     - not run (written by hand)
     - not run (written by hand)
     - 100 s
     - 87 s
     - 110 s
     - 118 s
   * - SKY130 spec check
     - 704 s
     - 56 s
     - 52 s
     - 53 s
     - 72 s
     - 64 s
   * - SKY130 faults check
     - 863 s
     - 63 s
     - 62 s
     - 72 s
     - 86 s
     - 78 s
   * - SG13G2 spec check
     - 1344 s
     - 122 s
     - 132 s
     - 128 s
     - 168 s
     - 138 s
   * - SG13G2 faults check
     - 840 s
     - 15 s
     - 16 s
     - 16 s
     - 19 s
     - 18 s
   * - ``.ci/run`` in all
     - 1 h 11 min 57 s with the installs
     - 441 s (``make test``), 7 min 21 s with the installs
     - 527 s (``make test``), 528 s with the installs
     - 555 s (``make test``), 556 s with the installs
     - 664 s (``make test``), 664 s with the installs
     - 598 s (``make test``), 598 s with the installs

On eight cores, ``cb7ed78`` took 52 min 15 s, on a shared machine of an
earlier session, and ``4a726b1`` took 3 min 57 s on this machine, alone, of
which ``make test`` took 237 s. Both pinned runs exited as ``.ci/run`` does:
``cb7ed78`` with status 2 from the failed lock check, ``4a726b1`` with 0.

The slowest tests of commit ``cafbca0``, whose code differs from ``4a726b1`` only in
the search of the benches, pinned to two cores with
``--durations``, are listed below. The whole suite took 108 s there.

.. list-table::
   :header-rows: 1

   * - Test
     - Time
   * - ``test_antenna_sg13g2.py::test_ratio_just_under_the_limit_passes``
       (setup: the kit's KLayout antenna deck on four generated layouts)
     - 46.8 s
   * - ``test_antenna_sg13g2.py::test_command_fails_on_a_violation``
     - 7.6 s
   * - ``test_antenna.py::test_clean_layout_passes`` (setup: Magic)
     - 4.6 s
   * - ``test_sg13g2_bench.py::test_typical_run``
     - 3.8 s
   * - ``test_variants.py::test_sized_variant_holds_its_rows`` (setup: three
       runs of the 14 dB variant)
     - 3.2 s
   * - ``test_swing.py::test_swing_against_a_staircase_transient``, each side
     - 2.8 s

The two variant tests that sized from scratch took 247 s of the 472 s that
pytest took at ``cb7ed78`` on a loaded machine. They held the committed
variant equal to a fresh sizing. ``make variants`` now sizes the variants
with the tool and writes ``tests/cases/variants.sha256``, the SHA-256 digest
of every file that a sizing reads (the package, the templates, the sign-off
files and ``signoff/pending``, and the variants' specifications).
``test_records_come_from_the_present_tool`` fails when the digest of the
present files differs, so any change of the tool fails CI until the records
are made again. The sizing is deterministic, and CI sizes the SKY130 cell
from scratch on every run and holds it byte-equal to the committed design,
so a record made from the same files is what a fresh sizing gives. The miss
records hold the exit status of their run, and the listed misses read it.
``test_digest_follows_every_file_it_reads`` changes one file of each kind in
a copy and holds the digest to change. The kits' models and cells lie outside
the tree and are not in the digest.

9.4 Step and supply benches
---------------------------

One prototype run of each bench was timed per kit on the extracted cell at tt
with sign-off's start-up file, outside sign-off and with decks that are not
in the repository. The runs are listed below, in seconds of CPU.

.. list-table::
   :header-rows: 1

   * - Run
     - SKY130
     - SG13G2
   * - supply bench, 16 stages, clock toggling, 200 us
     - stopped at 1079 s unfinished
     - failed at 10.5 us (timestep too small)
   * - supply bench, 16 stages, clock held
     - 111
     - 157
   * - supply bench, 4 stages, clock toggling
     - 561 (PSRR 67.1 dB)
     - failed at 10.5 us after 74 s
   * - supply bench, 4 stages, clock held
     - 19 (PSRR 80.4 dB)
     - 44 (PSRR 39.0 dB)
   * - step bench, one 4 s transient, +10 mV, 4 stages
     - 5.2
     - not run; a free ``fg`` drifts 48.7 mV in 1 s with 16 stages
       (``cap_cmim``, finding 24)

With four stages, five toggling supply runs would cost about 2,810 s on
SKY130 and about 6,770 s on SG13G2 (extrapolated, once its timestep failure
is cured), about 4,960 s on two cores for both kits, against the plan's 15
minutes for both benches. The 1 nH supply sets the cost: each clock edge
takes about 373 time points, and 200 us of a 2.5 MHz clock hold 1,000 edges.
With the clock held, five supply runs fit in about 96 s on SKY130 and 221 s
on SG13G2. The supply bench therefore needs a slower clock or a shorter
window of toggling before it enters sign-off, and that choice belongs to its
own issue. The step bench on SKY130 fits its share many times over.

10. Review of the plan's third round
====================================

The findings of the third round of the plan's review, and the test or run
that covers each, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Finding
     - What was done
     - Test or run
   * - 17, gain at ff_hot with the bias 20 % low on SG13G2
     - The locked rows ``gain_db_bias_ends`` and ``psrr_10k_db_bias_ends``
       are copied into both limits files and judged by the ac bench at both
       ends of the bias range.
     - Sign-off rows on both kits. SG13G2 misses ``gain_db_bias_ends`` at
       17.98 dB and carries the pending row
       ``autozero_sg13g2:spec:gain_db_bias_ends``.
   * - 18, CI time
     - Section 9.
     - The whole ``.ci/run`` pinned to two cores, section 9.3.
   * - 19, the step and supply benches' share of the budget
     - Prototypes timed, section 9.4.
     - The prototype runs of section 9.4. The supply bench does not fit yet.
   * - 20 to 23, the SG13G2 rail
     - Three rail designs tried, the first built and taken over by the
       sizing tool (section 12).
     - Pending rows ``autozero_sg13g2:spec:swing_up_mv`` and
       ``swing_down_mv``; the row ``gain_db_bias_ends`` is met and has left
       the list; ``sizing:specification:sg13g2_*`` for the loop's margins.
   * - 24, ``cap_cmim`` series resistance and a free ``fg``
     - Not built. The step bench belongs to its own issue.
     - Pending rows ``autozero_*:spec:tau_error_pct`` and
       ``step_error_pct``. The SG13G2 step prototype drifted 48.7 mV in 1 s
       at default tolerances (section 9.4).

11. Repairs found by a new user
===============================

A fresh clone of ``cb7ed78`` was used as a new user would use it. The
repairs and the tests that cover them are listed below. Each case is a file
under ``tests/cases/``.

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - Case
     - Repair
     - Test
   * - The SG13G2 sizing ended naming one of five short rows, with no limit,
       its worst figure called the best, and no word of what is built.
     - The closing lines list every short row with its limit and margin,
       its worst figure and the run, mark the rows that
       ``signoff/pending`` lists, and name the committed design file that
       ``make build`` builds.
     - ``tests/test_sizing.py::test_closing_lines_list_every_short_row`` and
       its neighbours (worst in both orders, pending rows, no short row and
       a figure of nan or inf refused), with ``short_rows_sg13g2.toml``.
       ``tests/test_size_command.py::test_unsettled_sizing_writes_nothing_and_lists_its_rows``.
   * - ``build --no-layout`` took 1000 Ps, 1000 M1 or 1000 C1 units and left
       a netlist beside an older GDS.
     - The floor plan's limits are checked with ``--no-layout`` too (exit
       status 2, one line), and every build removes the layout of the design
       built before it.
     - ``tests/test_build.py::test_design_past_the_floor_plan_writes_nothing``
       (``ps_count_1000``, ``ps_count_21``, ``m1_count_1000``,
       ``c1_units_1000``, ``c1_units_399``, ``sg13g2_ps_count_1000``),
       ``test_text_views_remove_the_layout_of_an_earlier_design`` and
       ``test_refused_design_leaves_the_earlier_views``.
   * - A design from outside the repository built into ``build/KIT`` with an
       absolute banner.
     - Any design other than the committed one builds into
       ``build/designs/KIT/NAME/``.
     - ``test_other_design_in_the_root_gets_its_own_folder``,
       ``test_committed_design_named_by_path_builds_into_the_kit_folder``
       and ``test_design_outside_the_root_builds_from_anywhere``.
   * - Two sizings on one folder both ran.
     - A lock on the work folder refuses the second run (exit status 2, one
       line), and the design and report are written under temporary names
       and renamed.
     - ``tests/test_size_command.py::test_second_run_is_refused_while_the_first_holds_the_folder``,
       ``test_second_run_of_the_command_is_refused`` and
       ``test_failed_write_leaves_no_partial_file``.
   * - A negative gain window ended with a message about C2 units.
     - The reader refuses a window at or below 0 dB and says that the gain
       is -C1/C2 in magnitude.
     - ``tests/test_spec.py`` with ``spec_gain_minus20db.toml`` and
       ``spec_gain_0db.toml`` (just past the limit).
   * - Editing ``signoff/pending`` did not size again, and ``PYTHON_EXE``
       had no default.
     - Both are in the Makefile.
     - ``tests/test_makefile.py``.
   * - The README named neither the venv's command nor ``PDK_ROOT`` and
       ``PYTHON_EXE``.
     - README sections 2 and 3.
     - ``tests/test_makefile.py::test_readme_names_the_defaults_in_use`` and
       ``test_readme_names_the_installed_command``.
   * - Documents quoted a partial SG13G2 run, two antenna ratios and two
       areas without a word.
     - The datasheet quotes the whole sign-off of ``4a726b1`` for both kits,
       names the stretch miss at 1 MHz, and says which area is which. The
       antenna ratio 31.4 belongs to the hand-sized cell and 61.1 to the
       sized one.
     - ``tests/test_datasheet.py`` (figure tables against both benches).

The record of the 0.1 Hz variant in ``signoff/pending`` still described an
exit after iteration 3 although the tool had ended in its first cut with
exit status 2 since ``cb7ed78`` (the floor plan finds no room for a bypass
island beside a 1 pF C2). The record and its pending row now say so.

12. SG13G2 rail
===============

The rail ``vloc`` decides the output range on SG13G2. The thick-oxide shunt
in weak inversion falls by about 0.24 V from the cold to the hot corners
while M2's drain rises, so the window between M1's saturation and the
cascode floor closes at ff_hot. Three rail designs were tried at schematic
level over the eleven runs of the sizing loop (each locked corner at its own
bias and at both bias ends). Each attempt is a netlist of
``studies/rail/cells.py`` run through the sizing deck of the product by
``studies/rail/run.py``, which writes the per-run table
``studies/rail/attemptN.results.md``. Every attempt keeps M1 at 18/2 and the
platform reference of the benches as it is.

12.1 Attempts
-------------

The attempts are listed below with their worst figure over the runs and the
run that gave it. An attempt holds only with every row met, the bandwidth
above 10 kHz, M2 at 100 mV or more and every device inside its model's range.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - 1. Thick-oxide shunt, lowered floor
     - 2. Thin-oxide shunt
     - 3. Cascoded bias input
   * - Change
     - Nw 1/10, M2c 8/8, C1/C2 22/2 of 5.59 um, Vsd0 0.22 V; mirrors 8/4,
       Ps 3, Psh hv 2/2
     - Psh lv 0.5/8 in strong inversion, Ps 5, N0 and M2 4.5/8, Nw 0.5/10,
       M2c 4/4, C1/C2 32/3 of 4.55 um, Vsd0 0.29 V
     - Ncas lv 4/10 from P0's drain to the pin, gated by Pr and Nr lv
       0.15/10, start-up Pst hv 0.5/4; mirror units 20/2, Ps 4, Psh lv
       0.45/10, Nw 0.5/10, M2c 4/8, C1/C2 32/3, Vsd0 0.29 V
   * - ``vloc``
     - 0.613 to 0.921 V
     - 0.749 to 0.996 V
     - 0.744 to 0.983 V
   * - open-loop gain
     - 41.4 dB (ff_hot)
     - 49.2 dB (ff_hot, bias 0.8)
     - 45.8 dB (ff_hot, bias 0.8)
   * - gain
     - 19.67 to 20.41 dB
     - 19.93 to 20.11 dB
     - 19.77 to 20.13 dB
   * - upward swing
     - 9 mV (ff_hot)
     - 132 mV (ss_cold, bias 1.2)
     - 127 mV (ff_hot)
   * - downward swing
     - 83 mV (ff_hot, bias 0.8)
     - 116 mV (ff_hot, bias 0.8)
     - 86 mV (ff_hot, bias 0.8)
   * - PSRR at 10 kHz
     - 33.6 dB (ss_cold, bias 1.2)
     - 22.1 dB (ss_cold, bias 1.2), missed
     - 35.0 dB (ss_cold, bias 1.2)
   * - PSRR at 1 MHz (stretch)
     - 33.5 dB (ss_cold, bias 1.2)
     - 22.9 dB (ss_cold, bias 1.2)
     - 12.7 dB (ss_cold, bias 1.2)
   * - bandwidth
     - 19.4 kHz (fs_hot, bias 0.8)
     - 17.3 kHz (fs_hot, bias 0.8)
     - 13.7 kHz (fs_hot, bias 0.8)
   * - M2's drain-source voltage and current
     - 0.106 V (sf_cold); 138 to 306 nA
     - 0.115 V (sf_cold); 148 to 290 nA
     - 0.108 V (sf_cold); 139 to 267 nA
   * - supply current
     - 1.58 uA (ff_hot)
     - 2.11 uA (ff_hot), missed
     - 1.95 uA (ff_hot)
   * - Verdict
     - Every row of the specification met at all eleven runs; swing short
       at the hot corners.
     - PSRR and supply current missed; the run at ss_cold found no operating
       point in its search (``timestep too small``).
     - Swing down short at ff_hot with the bias low; supply current 0.05 uA
       under the limit; the review of section 12.2 finds more.

A fourth run cut the supply current of attempt 3 with unit counts (mirror
units 10/2, P0 and Pn two units, Pb and Pr one, Ps eight, Nw 0.25/10, Ncas
8/10, Vsd0 0.27 V). It drew 1.68 uA at ff_hot, but with Nr at half the
current the ``ibias`` pin fell to 0.188 V at sf_cold with the bias high and
the downward swing to 73 mV (``studies/rail/attempt4.results.md``).

No attempt holds, so the sizing tool has not taken one over. The built cell
keeps the thick-oxide rail with the floor of attempt 1 and C1/C2 of 42/4,
which on its extracted layout meets every row of the specification at the
locked corners and both bias ends (datasheet section 6). The swing rows stay
in ``signoff/pending`` with their figures.

12.2 Review of the cascoded bias input
--------------------------------------

Attempt 3 adds devices and nodes, so it was given one review before being
built. The review was worked from the specification, the locked limits and
the plan alone, by hand calculation and single-transistor runs of the kit
models. The findings are listed below. None is covered yet, because the
bias input is not built. Each names the run that must cover it when it is.

.. list-table::
   :header-rows: 1
   :widths: 34 10 28 28

   * - Finding and failing case
     - Severity
     - Fix proposed
     - Test or run that must cover it
   * - With Pr at one unit and P0 at two, Nr carries Ibias/2 and the pin
       falls to 0.136 to 0.190 V at every corner, tt included.
     - serious
     - Two 0.15/10 Nr in series, because the lv model stops at L 10.
     - Voltage at ``ibias`` and across Ncas at every corner and bias end.
   * - With Nr's density restored the pin's worst case moves to the low
       bias end (0.195 V at sf_cold), and Ncas keeps 0.061 to 0.110 V at
       ss_cold with the bias high; mismatch takes about 12 mV.
     - serious
     - P0 at four units, Nr between two and three in series, a row for the
       pin at both bias ends and for Ncas at 4 UT.
     - The same, and 30 mismatch samples at sf_cold bias 0.8 and ss_cold
       bias 1.2.
   * - Pb at one unit leaves M2 72 to 106 mV.
     - serious
     - Nw as two 0.5/10 in series.
     - M2's drain-source voltage at every corner and bias end.
   * - A shunt current of Ibias or 2 Ibias drops ``vloc`` to 0.52 or
       0.66 V at ff_hot bias 0.8, or, with Psh narrowed, the bandwidth to
       5.6 or 9.9 kHz.
     - serious
     - Keep the shunt at 3 Ibias and save only on Pb and Pr.
     - Bandwidth, swing and PSRR at all eleven runs, supply current over
       mismatch.
   * - Pst, in series with P0 and with body effect, gives 2.9 pA at
       ss_cold with ``vloc`` at 0, so a cold start grows from a seed over
       1 ms to more than 1 s and relies on Cb1 during a fast ramp.
     - serious
     - Gate Pst from a node that senses the bias current, or state the
       longest supply ramp.
     - Start-up transients at ss_cold and sf_cold: ramps of 10 us, 1 ms and
       100 ms, ``vloc`` preset to 0 and 0.45 V, a 10 us dip.
   * - The ``nref`` loop is positive feedback through the pin's capacitance:
       loop gain 0.14 with 0.1 pF on the pin and 1.4 with 1 pF.
     - moderate
     - State the largest pin capacitance, or bypass ``nref`` to vss.
     - A 10 % Ibias step with 0.1, 1 and 3 pF on the pin at tt and ff_hot.
   * - On SKY130 (nFETs at W 1 or more) Nr 1/20 gives a pin of 0.082 to
       0.139 V, and ``pg`` keeps only 0.388 V at ss_cold with 2/8 units.
     - serious
     - Mirror units of 8/2 or wider and Nr of about 1/80 (four in series),
       or Pr at the full Ibias.
     - SKY130 pin, Ncas and PSRR at every corner and bias end.
   * - The plan's floor-plan estimate was 11,000 um2 before the new
       devices.
     - serious
     - Halve the unit capacitor and recheck gain and bandwidth.
     - The drawn area, then gain and bandwidth.
   * - A one-finger 20/2 unit lies outside the thick-oxide model's W range
       (0.30 to 10 um).
     - minor
     - Two fingers or two units.
     - LVS with sizes and a model-range check.
   * - Pst's leakage at ff_hot bias 0.8 follows vdd into every mirror.
     - minor
     - Keep ``vloc`` at 0.76 V or more at ff_hot.
     - PSRR at ff_hot and fs_hot with the bias low.
   * - Ps's 150 mV at ss_cold with the bias high has no slack.
     - minor
     - Print Vsd(Ps) and hold it over mismatch.
     - The ac bench at ss_cold bias 1.2 with mismatch samples.
   * - Eight Ps units double the drain capacitance onto ``vloc``, so PSRR at
       1 MHz can lose up to 6 dB (attempt 3 gave 12.7 dB).
     - minor
     - A larger ``vloc`` bypass, or the stretch row left missed.
     - PSRR at 1 MHz at every corner.

The review found sound that Vsg(P0) at ss_cold with the bias high is
0.727 V, that the bias loop has no zero-current state (loop gain 6.6 to 115
from 0.1 pA to 30 nA), that Pst stays off in normal operation, that the
path from the supply through the reference is cut by 30 to 38 dB, and that
the thin-oxide shunt's gate leakage (16 to 95 pA) flows from ``vloc`` to vss
and never reaches ``fg``. No whole-cell run, floor plan or Monte Carlo run
was part of the review.

A search operating point of attempt 3 from scratch failed to converge at
ss_cold where the output sits on its steepest slope, as attempt 2's did.
Shunts of 1 TOhm from every node to ground (``option rshunt``) during the
search, switched off for the ac analyses and for the recovery figure, let it
converge and moved the figures of a converged run by at most 1.1 mV of
swing and 0.4 % of corner frequency. They are not in the benches, because
no built cell needs them yet.

12.3 The sizing tool takes over attempt 1
-----------------------------------------

No attempt holds every row, and attempt 1 is the one built. The SG13G2
sizing rules (``talus_gate/sizing.py``) take its cascode, Nw 1/10 and M2c
8/8, and its Vsd0 of 0.22 V as the loop's first value, because the gm/Id
tables give M2 0.048 V at worst at that floor where the schematic runs give
0.105 V, and the tables' own choice (Nw 0.5/20, M2c 8/4) left the output on
the floor at ff_hot with the bias 20 % low (gain 16.4 to 18.1 dB there in
the loop's runs). The loop then moved Vsd0 to 0.255 V, which evens the
narrowest swings (36 mV up at ff_hot with the bias high, 35 mV down at
ff_hot with the bias low), and ended after four iterations with C1 at 31
units and C2 at 3 units of 4.56 um. Six rows stay short of the loop's
margin and are listed in ``signoff/pending`` under
``sizing:specification:sg13g2_*``: PSRR at 10 kHz (33.46 dB against 30 dB
and a margin of 10 dB), both swings, the open-loop gain (45.26 dB against
45 dB and a margin of 3 dB), M2 (0.105 V against 0.10 V and 0.01 V) and Ps
(0.159 V against 0.15 V and 0.02 V). A listed row is reported but not
remedied, so the loop does not widen Psh for PSRR: its Psh 4/2 gave 38.8 dB
and no swing at ff_hot with the bias low in a run before the row was listed.

When the loop does not settle in six iterations, or has no remedy left for
a row that the list does not hold, it now keeps the simulated iteration that
holds the specification's rows at every run, with the loop's margin where
one does and at the limits otherwise, and leaves the fewest rows short with
the least shortfall. It still fails when no iteration holds the limits, or
when the kept one leaves a row short that ``signoff/pending`` does not list.

The first sign-off of a sized design (43 C1 and 4 C2 units of 3.94 um)
failed the gain row: 20.22 to 20.63 dB on the extracted layout, against
19.80 to 20.21 dB in the loop's runs. Two causes were found and measured at
tt. Magic's extraction couples ``fg`` to ``in`` by 83.3 fF beside the 43
``cap_cmim`` units, to ``out`` by 5.0 fF, to ``vss`` through the dummies by
23.7 fF and to ``vloc`` by 6.1 fF. With these four capacitors in the
schematic run, the gain rose from 20.12 to 20.36 dB. The extracted netlist
also gives every transistor ``pre_layout=0``, with which the kit's model
shortens the overlap and drops the gate fringe that extraction is to supply.
With that as well, the schematic run gave 20.531 dB, the extracted run
20.531 dB. The loop's runs now carry both on SG13G2. The loop's next design
(41 and 4 units) signed off within 0.01 dB of its runs at every corner and
bias end (19.816 to 20.218 dB), with 8111.9 um2.

That calibration scaled the couplings with the unit's perimeter. For the
smaller array of three C2 units (section 12.5) it predicted 69.4 fF to
``in`` for 31 units of 4.555 um (extracted as 4.56 um), where the extraction
gave 63.3 fF (and
4.38 fF to ``out`` against 4.34 fF predicted), so the loop's gain stood
0.05 dB above the extracted one. The rule now holds each coupling per unit
as a straight line in the unit's perimeter through the two extractions,
which repeats both by construction; a third unit size has not been
extracted to test the line. With it the loop's gain at the eleven runs
stands within 0.01 dB of sign-off's on the built design (19.80 against
19.799 dB at ff_hot with the bias low, 20.19 against 20.200 dB at sf_cold,
run of 2026-12-25). Whether the silicon has the gate fringe that
``pre_layout=0`` leaves to extraction, and whether Magic's extraction of
this kit supplies it on ``fg``, was not checked; the SKY130 extraction gives
its cell's gain within 0.01 dB of the schematic runs, and nothing is added
there. A new floor plan needs the couplings measured again, and a stale
value shows only as a gain away from the loop's.

12.4 Gain margin over mismatch
------------------------------

Sign-off samples mismatch at tt only. Outside CI, ``signoff sim
signoff/autozero_sg13g2.toml ac --corner C --samples 30 --seed 20261225``
on the built design (a seed the project had not used, one run each with
``-j 2``) gave the gains below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain over 30 samples
     - Margin to the window
   * - ff_hot
     - 19.765 to 19.867 dB
     - 0.265 dB
   * - ff_hot, ``--at bias_scale=0.8``
     - 19.744 to 19.865 dB
     - 0.244 dB
   * - ss_cold
     - 20.173 to 20.227 dB
     - 0.273 dB
   * - sf_cold (its own bias 0.8)
     - 20.173 to 20.229 dB
     - 0.271 dB

At tt sign-off gave 20.094 to 20.136 dB. Every margin is above the 0.15 dB
that the review asks. The hand-written design file before the sizing tool
took over (Vsd0 0.22 V, 42 units of 4.0 um) gave 19.667 to 19.803 dB at
ff_hot and 20.373 to 20.424 dB at ss_cold with sign-off's fixed seeds,
0.08 dB at the top, and the loop's first design (41 and 4 units of 3.94 um)
gave 19.785 to 19.871 dB at ff_hot (down to 19.755 dB with the bias 20 %
low) and 20.186 to 20.245 dB at sf_cold with the seed above.

12.5 Area
---------

The SG13G2 cell came to 8111.9 um2 with four C2 units of 3.94 um, above the
7972.1 um2 of the sizes before the rail study. The capacitor array sets the
area: the floor plan keeps 3.4 um between bottom plates for TopMetal1 and
rings the array with dummies, so 45 units of 3.94 um with 34 dummies filled
9 x 9 sites of 8.54 um, where 34 units of 4.56 um with 30 dummies fill 8 x 8
sites of 9.16 um. The kit's sizing rule now asks one C1 unit for at most
15 % of the gain window, which gives three C2 units and 7686.5 um2, 77 % of
the limit; the gain keeps 0.30 dB at each end of the window on the
extracted layout. Two faults of the floor plan showed on the way. A 31/3
array of 4.555 um units failed DRC on TopMetal1 width (rule TM1.a) at the
array's edge: its column centres lie between two 5 nm grid points, and both
edges of a 1.64 um line were rounded inward. Centred shapes now keep their
width (``tests/test_layout.py``, the tests named ``*off_the_grid`` and
``test_sg13g2_array_of_4555_units_draws_whole_top_metal``), which left the
SKY130 layout and the 3.94 um SG13G2 layout unchanged, Magic script for
Magic script. The same array's units were extracted as 4.56 um, because a
unit of an odd number of grid steps centred on the grid has its edges
between grid points; ``unit_side`` now rounds a unit up to an even number of
steps (``tests/test_sizing.py::test_unit_side_takes_an_even_number_of_grid_steps``).

12.6 Not done
-------------

PSRR at 1 MHz on SG13G2 is 29.2 dB at ff_hot, missed as a stretch row. No
thin-oxide device is in the built cell, so no new generator was needed. The
swing rows stay unmet at ff_hot (section 12.1 holds the three attempts).

13. Step bench
==============

The step bench checks tau and equation (11) of "An Autozeroing Amplifier
Using pFET Hot-Electron Injection" (section 5) on the extracted cell at tt.
Its findings, and the test or run that covers each, are listed below. The
runs named here were made on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - Finding
     - What was done
     - Test or run
   * - A choke must not stay on a free ``fg`` in a transient
     - The step deck holds ``fg`` by a 1 S source that is on in every
       operating point and ramps off over the first 1 ms of the transient.
       The other benches keep the choke.
     - The schematic run at tt on SKY130: before the step down, 5.9 model
       time constants after the step up, ``out`` stood 0.23 mV from its
       starting level, the rest of the relaxation that (11) gives
       (0.226 mV). ``tests/test_step_bench.py``.
   * - Tolerances for a free ``fg``
     - abstol 1e-18 A, reltol 1e-5 and chgtol 1e-22 in the transient.
     - On the SKY130 schematic at tt the defaults (1e-12 A, 1e-3, 1e-14)
       gave the same fitted tau to 0.1 %, and 1e-17 to 1e-19 A gave the same
       to 0.01 %, so the values are a margin, not a repair.
   * - C1 of the model's tau
     - A drawn C1 leaves out the extracted coupling from ``in`` to ``fg``
       (79 fF on SKY130). The bench puts 0.5 fC on ``fg`` and reads C2eff
       from the move of ``out``; C1 = C2eff*|Av| with |Av| from the jump of
       the step up.
     - ``signoff sim signoff/autozero_sky130.toml step``: 8.5 % tau error
       with the drawn C1, 1.90 % with C2eff*|Av|.
       ``tests/test_step_bench.py::test_charge_pulses_carry_the_set_charge``
       holds the charge of the pulses.
   * - The fit and the comparison with (11)
     - ``talus_gate/stepfit.py`` fits ln|exp(d/Vinj) - 1| against time over
       three model time constants from 200 us after each edge, and takes
       the worse direction of each figure.
     - ``tests/test_stepfit.py``: a synthetic relaxation with a known tau
       (the fit within 0.1 %), the hand calculation of tau_model and
       tau_drawn, cases just past 10 % and 5 %, the worse direction in both
       orders, and missing or garbled files and log values, which exit 1
       with no figure.
   * - A fault the bench must catch
     - The patch ``tests/faults/sky130_injection_vinj.patch`` reads the
       injection source's drain term with twice Vinj.
     - The SKY130 faults check: caught by ``spec:tau_error_pct`` at
       114.4 %.
   * - SG13G2 ``cap_cmim`` and a free ``fg``
     - The bench is built and held equal to the committed one, but is not
       run in sign-off. Both rows stay pending with a reason that starts
       with 'tool:'.
     - ``studies/step/standin.py``: with the kit's model the schematic run
       took 74 s and left no relaxation to fit; with the resistor-free copy
       it took 4 s, 1.66 % tau error and 0.48 % step error. A run on the
       extracted cell was stopped after 15 min.

The SKY130 step run took 6 s on the extracted cell (``signoff sim``, one
core), and the new fault adds one more run of it to the faults check. The
study of the largest steps (``studies/step/regions.py``, schematic at tt,
27 s for both kits) found only the exponential region of (12) within reach
of either output range, and its figures are in section 5 of the datasheet.
It runs on the schematic, without the extracted couplings. The startup study
is in section 14.

14. Startup study
=================

The startup study (``studies/startup/startup.py``) powers each cell up on the
schematic with ``fg`` offset from its unpowered equilibrium voltage and with
the bias late, at tt, ss_cold and ff_hot on both kits with the bias at
200 nA. At all five corners, each with its own bias_scale, it also powers
each cell up from a neutral ``fg`` and steps the DC level of ``in`` from the
equilibrium. Its figures are in section 7 of the datasheet and its runs in
``studies/startup/startup.results.md``. The whole study took 8 min 47 s on
six cores on 2026-12-25 (14 power-down runs, 114 offset and delay runs, 40
neutral runs and 117 input steps, counted without the settings retried).
Its findings, and what was done with each, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Finding
     - What was done
     - Run
   * - The step deck's operating-point search stopped at SG13G2 ss_cold with
       "the search did not reach 1e-06 V in 40 rounds". At a held ``fg`` of
       0.1647 V the operating point settled with ``fg`` at 8.2e7 V, where the
       written tunnelling term overflows and outweighs the 1 S hold. The
       search took that point as a net current of 5e85 A and could not narrow
       the bracket afterwards.
     - The study's power-down deck caps the tunnelling exponent 2 V above
       Vfg0, which no valid point comes near. The step bench in sign-off
       runs at tt on SKY130 only and was not changed, so the false point
       remains possible there at other corners, where the search fails
       rather than passing.
     - A copy of the failing deck printed ``v(fg)`` = 8.153e7 V at 0.1647 V
       held and 0.1649 V at 0.1649 V held. With the cap, the power-down run
       at SG13G2 ss_cold found its equilibrium.
   * - In a latched run the written tunnelling term, which rises with
       V(fg), runs ``fg`` away (to 7.5e4 V at 17 s), and the solver stops
       with timestep too small.
     - Each run is judged only up to where ``fg`` passes 2 V, and a stop
       after that point is listed with its time.
     - Every latched run of the results file.
   * - Some runs stopped with timestep too small where the bias starts (for
       example SKY130 ss_cold with a 2 s delay, at 2.001 s, with a largest
       step of 5 ms and bias ramps of 0.03, 0.1 and 0.3 s).
     - Each run is tried with a largest step of 5 ms, then 1 ms, then other
       bias ramps, and the results file names the setting that ran. A 1 pA
       floor on the bias and Gear integration did not cure that run.
     - Thirteen offset and delay runs ran with a 1 ms step, none needed
       another ramp, and none failed with every setting.
   * - A neutral ``fg`` with ``in`` at 0.9 V, and a lasting rise of ``in``
       above 0.244 V (SKY130) or 0.175 V (SG13G2), can latch ``out``.
     - Stated in datasheet sections 2 and 7.
     - Its neutral and step runs.
