Design review
=============

The review of the architecture found ten faults in the plan, a second
reading of the plan added five cases, and a review of the change after the
primitives landed found six more. Each row below gives the failing case,
its severity, what we changed and the test or run that covers it. A part that
is not built yet carries its rule here and has a row in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A bias output nfet on the core gate sits at VEB + VGS and carries up to
       294 uA at ss -40 C instead of 2 uA.
     - high
     - M5 and M7 are pfet_01v8_lvt devices on the core's lvt pfet gate, so the
       bias cell has no output branch.
     - ``ota_bias`` has no output branch: its port ``vbp`` is the gate of
       the core's lvt pfet mirror. The ``ptat`` bench prints the core current,
       the branch currents and the voltage across R against UT ln 8 at all 17
       corners on the extracted cell. The ``op`` bench of the OTA will print
       the tail and M7 currents (``miller_ota:spec:supply_current``).
   * - 2
     - ``pair`` and ``mirror`` gave both halves one source, which shorts the
       StrongARM cross-coupled pair and the PTAT core.
     - high
     - ``colmatch::pair -split 1`` breaks the diffusion between the A and B
       halves with a dummy gate on each side of every break, and its ports
       become ``da db ga gb sa sb b``. ``colmatch::fet`` draws single
       devices such as M6, switches and the latch tail.
     - LVS of ``cm_pair_nfetlvt_w1_l0p15_f2x2_d1_split`` and of the three
       fet cells in ``signoff run signoff/miller_ota.toml``. The generator
       test extracts a four-finger split pair and counts its devices. The
       layout check cases ``split_ok.mag`` (passes) and ``split_missing.mag``
       (a break without its dummy, fails).
   * - 3
     - The phase-margin budget left out the mirror pole, the pair's gate
       capacitance on the follower output and the real Cn1, and the noise
       budget left out the load's flicker noise.
     - high
     - The gm/ID sizing holds the mirror pole at 3 GBW or more, sizes on
       CLeff and the real Cn1, and budgets the load's flicker noise.
     - The sizing note "Sizing of the Miller OTA" holds the mirror pole at
       3.1 GBW or more at all 17 corners. ``loopgain`` measures the phase
       margin on the OTA's schematic at all 17 corners in ``signoff run signoff/miller_ota.toml`` on commit 87962c6, least
       74.7 deg at ss_m40. ``noise`` prints the input pair, the load, the
       resistor bodies and the rest at 1 kHz and 100 kHz at all 17 corners
       in ``signoff run signoff/miller_ota.toml`` on commit 3e06309: at most
       26.29 nV/rtHz at 100 kHz (sf_125), where the load gives 20.5 and the
       pair 16.4. ``tests/test_noise.tcl`` holds the total and both parts to
       the sizing's hand values within 20 % at tt_27 and sf_125 (24.71
       against 24.90 and 26.29 against 26.16 nV/rtHz). On the OTA's
       extraction with wire resistance in ``signoff run signoff/miller_ota.toml
       --only drc,lvs,pex,spec`` on commit 6d808a7 the least phase margin is
       71.8 deg (ff_125_rclow) and the noise at most 26.35 nV/rtHz at 100 kHz
       (sf_125); the design note "Miller OTA" sets both beside the
       schematic.
   * - 4
     - On two cores the single-thread runs take about four times the 8-core
       estimate.
     - high
     - The CI budget is set for two cores and measured with ``.ci/run`` held
       to two cores.
     - The timed run whose step times stand in the README, last on commit
       a9f918f with the noise, offset, psrr, tran and range benches.
   * - 5
     - ngspice drops the temperature coefficient of res_xhigh_po, so the real
       PTAT current rises 1.69 times from 27 to 125 C.
     - medium
     - A study bench scales R by tc1 and tc2 and compares with the hand value.
     - ``tclsh benches/study/res_tc.tcl`` and ``tests/test_bias_tc.tcl``, with
       the report "Temperature coefficient of res_xhigh_po in the bias cell".
       Every bench now applies the coefficient (finding 11), and the OTA's
       supply current and GBW are measured with it at all 17 corners in
       ``signoff run signoff/miller_ota.toml`` on commit 87962c6: 136.4 uA at most (ff_125_rclow) and 11.28 MHz at least
       (ss_m40_rchigh).
   * - 6
     - GBW and gamma cross their limits at -40 C with R and C high and at
       125 C with R and C low.
     - medium
     - The two passive corners are locked beside the 15 transistor corners.
     - ``op``, ``ac`` and ``loopgain`` at both corners and the other 15 on the
       OTA's schematic in ``signoff run signoff/miller_ota.toml`` on commit 87962c6: at ss_m40_rchigh GBW 11.28 MHz, at
       ff_125_rclow phase margin 76.6 deg and supply 136.4 uA. After
       extraction on commit 6d808a7 GBW is 10.40 MHz at ss_m40_rchigh and
       the phase margin 71.8 deg and the supply 136.0 uA at ff_125_rclow, all
       met.
   * - 7
     - A 0.5 V step from 0.3 V leaves the follower's linear range, so settling
       is never measured.
     - medium
     - A 0.2 V step from 0.25 to 0.45 V and a ``range`` bench.
     - ``tran`` steps the follower from 0.25 to 0.45 V and back and
       ``range`` ramps the follower and a gain -1 amplifier, both at all 17
       corners in ``signoff run signoff/miller_ota.toml`` on commit 3e06309.
       Settling to 0.1 % is measured at every corner, at most 97.2 ns
       (ss_m40_rchigh), and the follower holds its gain within 0.1 % from
       0.192 V or less to 0.505 V or more at every corner, so the step stays
       inside its linear range.
   * - 8
     - M6 at gm/ID 12 loses about 10 dB of second-stage gain at 125 C with
       the output at 0.3 V.
     - medium
     - Common mode 0.35 V, M6 at gm/ID 16 or more, tables at VDS 0.35 V.
     - ``tests/test_tables.tcl`` holds the tables' VDS 0.35 V columns. M6
       runs at gm/ID 16.0 at ff_125_rclow in the sizing, and ``ac`` measures
       the DC gain at all 17 corners in ``signoff run signoff/miller_ota.toml`` on commit 87962c6, least 69.85 dB at
       ff_125_rclow.
   * - 9
     - CI ran the tests before the build, so tests that read built files fail
       on a clean clone.
     - medium
     - ``.ci/run`` builds with ``make``, then runs ``make test``, then
       ``signoff run``, then prints the pending list.
     - A green ``.ci/run`` on a clean clone with shared/ beside it.
   * - 10
     - At ss -40 C the core conducts only near the end of a 1 us ramp, so a
       start-up judged at the ramp's end fails a good cell.
     - low
     - The start-up current is judged 2 us after the ramp ends.
     - The ``startup`` bench at all 17 corners on the extracted ``ota_bias``,
       with 1 us and 1 ms ramps and a core held off with the supply up,
       binding rows of our own configuration.

Findings of the review of the change
------------------------------------

The second review read the plan after the primitives and the bias cell
landed. Its findings 15 and 16 concern the comparator's phases, which are not
built yet; they stand in ``signoff/pending`` under
``colmatch:rtl:az_phases`` and ``colmatch:check:phase_order``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - Only GBW, phase margin and supply current were to carry the
       res_xhigh_po coefficient, so the start-up rows, the gain and the
       comparator's offset ran on R at its 25 C value.
     - high
     - Every bench whose netlist holds a res_xhigh_po body sources
       ``benches/resistor_tc.ctl``, which gives each body's B source the tc1
       and tc2 of its own model with ``alter`` and keeps the run's mismatch.
       ``alterparam`` on the sheet parameter does not work in ngspice 45,
       which finds no parameter whose expression holds ``GAUSS``.
     - ``tests/test_resistor_tc.tcl`` holds the stepped array to the model's
       formula at -40, 27 and 125 C and all three sheets within 0.5 % (it
       agreed within 0.005 %). The bias benches (``startup``, ``ptat``), the
       passive benches and ``op``, ``ac`` and ``loopgain`` apply the step at
       all 17 corners in ``signoff run signoff/miller_ota.toml`` on commit 87962c6.
   * - 12
     - ``pair_missized`` named ``spec:offset_systematic``, which was not a
       row, and a constant offset moves only the mean of the samples.
     - high
     - The row is locked with the specification: the offset without mismatch
       at most 2 mV in size at every corner.
     - ``op`` measures it on the OTA's schematic at all 17 corners in
       ``signoff run signoff/miller_ota.toml`` on commit 87962c6, largest +1.30 mV at ff_m40, and +1.30 mV (ff_m40) after extraction on
       commit 6d808a7. The fault ``pair_missized`` narrows half B of the
       input pair by 10 % and is caught by the row at every corner (3.48 to
       7.76 mV on the extraction in the faults of ``.ci/run`` on commit
       f304b08).
   * - 13
     - The model loading of about 176 spec runs was not in the CI budget.
     - medium
     - Benches do several analyses in one run, and the budget is measured on
       two cores.
     - ``loopgain`` does both injections in one run, ``tran`` both edges,
       ``range`` both circuits in one transient, ``noise`` both frequencies
       and the device parts from one ``.noise``, and ``psrr`` its three
       frequencies from one AC sweep. The README's budget table gives the
       step times of ``.ci/run`` held to two cores on commit a9f918f.
   * - 14
     - Two GBW aims and an old hot current; at the first point's split 11 MHz
       needs 151 to 157 uA hot.
     - medium
     - One aim with the coefficient, 11 MHz at ss_m40_rchigh and 140 uA at
       ff_125_rclow. The sizing lowers Cc rather than raising current and
       states the phase margin that this costs.
     - The note "Sizing of the Miller OTA" (Choice of alpha) and ``op``,
       ``ac`` and ``loopgain`` in ``signoff run signoff/miller_ota.toml`` on commit 87962c6: 11.28 MHz at ss_m40_rchigh and
       136.4 uA at ff_125_rclow.

Cases of the second reading
---------------------------

Case 2 is built into the start-up bench. The other cases concern parts that
do not exist yet, so nothing of them has been simulated. Each stands in
``signoff/pending`` under ``colmatch:case:*`` until its part is built and the
shortest simulation that shows it has run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Case
     - Rule for the part
   * - 1
     - A latch offset search that redraws mismatch at every step reads a
       sigma that is too low.
     - One mismatch draw lasts the whole search, the input is stepped with
       ``alter``, and a sample fails unless the two ends of the range give
       opposite decisions. Note that signoff states that a run keeps its
       mismatch across ``alterparam`` and ``reset``, so the case may not hold
       under sign-off. The first latch bench will show which.
   * - 2
     - A start-up row judged against the end of its own transient passes a
       core that never starts.
     - Fixed in the ``startup`` bench: the current from 2 us after the ramp
       is compared with the running-state core current at the same corner,
       which is held to at least 1 uA (``startup_running``) and to 0.8 to
       1.25 times UT ln 8 / R (``startup_ptat``). Without its start-up branch
       the bench fails 16 of the 17 corners on the schematic.
   * - 3
     - A constant offset of the latch or the comparator passes every sigma
       row, and ``decision`` at one input sign can pass a latch that decides
       wrongly at the other.
     - Binding rows of our own for the latch and comparator offset without
       mismatch, after extraction. ``decision`` runs at both input signs,
       reports the slower and fails on a wrong decision.
   * - 4
     - Decision time stopped at the output's 50 % crossing passes a latch
       whose full-swing decision is late or falls back.
     - Decision time runs from the clock's 50 % point until one output is
       above 90 % and the other below 10 % of the supply, with the right
       sign, and staying there to the end of the phase.
   * - 5
     - Phases that may not overlap open the input switches before the latch
       decides.
     - Amplify stays on until the latch has decided. The RTL and the order
       checker share one timing table that requires this overlap and forbids
       only auto-zero together with amplify or latch.

Further notes of the first review
---------------------------------

- ``mim_spacing`` lowers ``mim_space`` in ``colmatch/rules.tcl`` from 840 to
  700 nm, below capm.2a. The spacing is not a parameter of
  ``colmatch::mimcap_array``, so the proc's own checks let the tight array
  through, and ``signoff run`` catches the fault in DRC.
- ``pair_missized`` needs a width change of at least 4.3 % to move the offset
  past 2 mV at every corner. At 5 % every corner was past 2 mV on the
  schematic (2.36 to 4.08 mV, ``signoff sim ... op --schematic`` on a
  patched copy of commit 5419faa), but at -40 C the fault's own share was
  only 1.2 mV and the rest was the design's own offset, so the patch narrows
  half B by 10 %, which moves the offset by 2.24 to 7.16 mV on its own in
  the same kind of run.
