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
       more than 0.5 V). The sign-off rows ``vout_shift_mv_corners`` and
       ``vout_shift_mv`` (at most 60 mV from Vd0 + Vinj*alpha*ln(bias_scale))
       at every locked corner and on 30 mismatch samples of the extracted
       layout.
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
       see section 4. The supply bench is not built yet (pending row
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
       ``model.equilibrium_output`` computes from the same V(fg)).
   * - 7
     - Start-up is not covered. Outside the capture range or with a late bias
       the output latches at a rail.
     - moderate
     - A startup study bench and a datasheet statement of the capture range.
     - Not run yet. Pending row ``study:startup``.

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
       belongs to the startup study (pending row ``study:startup``).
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
       ``ibias_compliance_v``. For SG13G2 and for the sizing loop the rule is
       written into the pending rows ``autozero_sg13g2:*`` and
       ``sizing:specification``.

4. CI time
==========

The whole of ``.ci/run`` was run on a fresh clone of commit ``45c09cf``,
pinned to two cores with ``taskset -c 0,1``, with an empty home folder and no
other variables than PATH, PDK_ROOT and PDK. The times it printed are listed
below.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - pytest (55 tests)
     - 55 s
   * - sign-off spec check (40 runs of the ac bench on the extracted layout)
     - 266 s
   * - sign-off faults check (the doubled C2: rebuild, extraction and 30 runs)
     - 233 s
   * - ``make test`` in all
     - 556 s
   * - ``.ci/run`` in all, with the Python packages installed
     - 9 min 25 s

The limit is 50 minutes on two cores. The supply bench, which the first review
expected to dominate, is not built yet, so this time leaves it out.
