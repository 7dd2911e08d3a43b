Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and again by a second reading of both. Each finding below is a failing case worked through the plan, with its severity, the fix taken and the row, test or run of this project that covers it. Rows are those of ``signoff/teadub.toml`` and its included limits, run by ``signoff run`` in CI. The R3 findings were measured on the first cut (``signoff run``, ``signoff sim`` and scratch ngspice runs of one block), and the RV findings came from a review of the revised plan by reading and arithmetic, each checked against the first cut's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - tt, 0.30 V, no load. A DLS ring that drives 1 pF plates draws 18 to 75 nA whatever its size, and the plate charge flows through the DLS devices, so the quiescent current is at least 3.8 nA and the efficiency about 46%.
     - Blocks ``iq`` and ``efficiency_2n``.
     - The rings only make phases. Each bottom plate has its own driver in ``teadub_sc`` (series PMOS pair to VIN, series NMOS pair to VSS, gates on the neighbouring phases) with full VIN gate drive.
     - Rows ``iq`` and ``efficiency_2n`` (doubler bench, tt). The doubler bench prints the ring frequency.
   * - DR2
     - ss_cold, 0.25 V, 0.1 nA. A DLS stage conducts through its feedback device at zero VGS or below, whose current falls 25 to 46 times from tt while the pump's need falls 12.6 times, so VHIGH collapses.
     - Blocks ``ratio_light`` and ``startup_low`` at ss_cold.
     - As DR1. The drivers carry the plate charge with full gate drive.
     - Rows ``ratio_light`` and ``startup_low`` at ss_cold.
   * - DR3
     - tt, 0.30 V. A long PMOS feedback device passes 3 to 5 pA per um at zero VSG against 10 to 30 fF of its own gate, so the ring runs at 130 to 670 Hz.
     - Blocks ``vhigh_2n``.
     - The NMOS feedback device may be long, the PMOS feedback device is short and wide. Lengths come from ``sizing/tables/zero_vgs.csv``.
     - The sizing tables, row ``vhigh_2n`` and the ring frequency printed by the doubler bench.
   * - DR4
     - ss_cold, 0.25 V, 0.1 nA. The ring slows up to 72 times from tt, so 1 pF at 12 kHz gives a ratio of 1.18.
     - Blocks ``ratio_light`` at ss_cold.
     - C_fly is sized from the measured spread of the ring frequency, not from a higher tt frequency.
     - Row ``ratio_light`` at ss_cold, and the crossing runs recorded in ``doc/notes.md``.
   * - DR5
     - pgood at ff_hot and ss_cold. A single VGS drop moves 185 to 235 mV over the corners against a 160 mV window.
     - Blocks ``pg_rise``.
     - The threshold carries a term that cancels the VGS drift, centred near 0.40 V.
     - Rows ``pg_rise``, ``pg_hysteresis``, their mismatch rows and ``startup_pg``.
   * - DR6
     - Every corner. Start-up judged by the 90% time alone passes with a stuck upper ring or a detector that asserts early or never.
     - Risks the start-up requirement.
     - Rows for PG asserting within its window, PG never asserted below 0.34 V, and the top-plate swing once settled.
     - Rows ``startup_pg``, ``startup_pg_false`` and ``startup_top_swing``.
   * - DR7
     - tt, 0.30 V, 2 nA. The top plates and ring_hi switch about 30 fF a stage, a 0.45 nA load that no budget listed, so no-load VHIGH is below 2 VIN and a model fixed at 2 VIN misses by about 2.4%.
     - Risks ``vhigh_2n`` margin and ``model_vhigh``.
     - Budgets include the top-plate load. The model's source is taken from a no-load run. The doubler bench prints the average VHIGH and its trough.
     - Row ``vhigh_2n``. Row ``model_vhigh`` once the model exists.
   * - DR8
     - tt, 2 nA, from 0 V. VHIGH can pass 90% only while VIN sags by less than about 28 mV, where the photodiode leaves about 0.75 nA spare, so t90 comes near 5 ms.
     - Costs margin on ``startup_2n``.
     - No capacitor changes without a start-up run.
     - Row ``startup_2n``.
   * - DR9
     - CI. A start-up window fixed for ss_cold runs thousands of periods at tt and more at ff_hot, so runs time out.
     - Breaks the 30-minute CI aim.
     - Every transient is bounded in ring periods (a period counter stops each run), steady-state runs start near the operating point, and the planted faults aim at rows that run at tt only.
     - The run count, periods and CPU time per period in the README.
   * - R2.1
     - Any corner. If ring_hi never oscillates, the coupled bottom plates still swing the top plates through 2 pF and the CTS pairs clamp them, so the top-plate swing row passes with the upper ring dead.
     - Hides a failed self-started block.
     - A row that runs ring_hi on its real top-plate loads with the bottom plates held still and VIN and VHIGH at settled start-up values, and asks for full swing.
     - Row ``ring_hi_swing`` (ring_hi bench) at every corner.
   * - R3.1
     - doubler bench, ss_cold, 0.25 V, 0.1 nA. Every top plate falls to about 0.10 V, 150 mV under VIN, each time its bottom plate falls, and its NMOS refill pair brings it back over half a period, because the pair's gates (the neighbouring plates) reach only 0.30 to 0.40 V. R_out is about 2.1 GOhm against 1.36 GOhm for 1/(f C_total), and the ratio is 1.146.
     - Blocks ``ratio_light`` at ss_cold.
     - Refill pairs at L = 1 um and 1 um wide (2.4 times the ss_cold current per um of 0.5 um). The doubler bench prints ``plate_low``, the lowest top-plate level relative to VIN.
     - Row ``ratio_light`` at ss_cold and the ``plate_low`` figure of every doubler run.
   * - R3.2
     - ring_lo is too slow at both ends for one C_fly: start-up at tt wants C_total small and the ss_cold ratio wants f times C_total large, and with the first cut both fit only between 19.1 and 19.2 pF.
     - Blocks ``startup_2n`` or ``ratio_light``.
     - PMOS feedback wells at VSS (forward body bias), ring_lo 1.5 times wider against the fixed load of the driver gates, drivers clustered so the phase wires are short, C_fly 4 pF. The junction and PNP current at ff_hot are stated in ``doc/notes.md``.
     - Rows ``startup_2n`` and ``ratio_light``; the doubler bench prints the ring frequency at both VIN ends at every corner.
   * - R3.3
     - ring_hi at ss_cold. Every NMOS sits with its source between VIN and VHIGH over a bulk at VSS and every PMOS bulk at VHIGH, so the ring stops (``ring_hi_swing`` 0).
     - Blocks ``ring_hi_start`` and ``ring_hi_swing``.
     - PMOS feedback wells at VIN, stronger and longer devices, and a bench with VHIGH only 0.1 V above VIN at every corner and both VIN ends. gmin lowered to 1e-15 S, which had pulled the plates under VIN at ss_cold.
     - Rows ``ring_hi_start`` (teadub_ring_hi) and ``ring_hi_swing``, and ``iq`` at tt for the cost.
   * - R3.4
     - doubler bench, ss_cold, 0.25 V, 0.1 nA. VHIGH averages 0.286 V with its trough at 0.248 V, below VIN.
     - Costs the retention domain its supply; no locked row.
     - As R3.1 and R3.2: a faster ring and full refill. The trough must stay above 1.4 VIN (0.35 V) there.
     - The ``vhigh_trough`` figure of the doubler bench at every corner, in the README.
   * - R3.5
     - doubler bench, ss_cold, 0.25 V, 0.1 nA, mismatch sample 5: VIN averages 0.2479 V in the hold, 2.1 mV off its target, and the run is refused.
     - Voids ``ratio_light_mismatch`` at ss_cold.
     - The soft servo's 100 nS floor is gone, since at ss_cold it held VIN 60 times stiffer than meant. The settling runs 16 periods and averages the last 4.
     - Row ``ratio_light_mismatch``: every sample settles at every corner, or the run fails.
   * - R3.6
     - ``startup_2n`` at 6.29 ms after three attempts, with the ring-speed lever untried.
     - Blocks ``startup_2n``.
     - Measured again after R3.1 to R3.3 as the fourth attempt.
     - Row ``startup_2n`` and the attempts table in ``doc/notes.md``.
   * - RV1
     - ss_cold, 0.25 V, 0.1 nA. The forward-body-bias lever alone takes ring_lo to about 42 Hz, and at C_total 17 pF the ratio is about 1.44; the ratio needs C_total of at least 19.1 pF while start-up allows at most 19.2 pF.
     - Blocks ``ratio_light`` at ss_cold, or ``startup_2n``.
     - ring_lo budget of 56 Hz at ss_cold, 0.25 V, with the phase gate loads named as one source of the rest.
     - Row ``ratio_light`` at ss_cold, row ``startup_2n`` and the ring frequency printed by the doubler bench.
   * - RV2
     - ss_cold, 0.40 V, 0.1 nA. 30 Hz times 17 pF gives a ratio of about 1.44.
     - Blocks ``ratio_light`` at ss_cold, 0.40 V.
     - At least 42 Hz there, and the lever run at 0.40 V before it is counted on.
     - Row ``ratio_light`` at ss_cold, 0.40 V.
   * - RV3
     - ss_cold, 0.25 V, 0.1 nA. The first cut's 38.5 mV from average to trough, scaled to 47 Hz and 17 pF, leaves the trough at most at 0.342 V (1.37 VIN).
     - Costs the retention domain its margin; no locked row.
     - The frequency budget of RV1 also meets the trough budget.
     - The trough printed by the doubler bench at every corner.
   * - RV4
     - ss_cold, both VIN ends. ring_hi's reverse body bias was named but nothing in it changed, and early in start-up VHIGH - VIN is about 0.1 V.
     - Blocks ``ring_hi_start`` at ss_cold.
     - ring_hi gets the same lever and its own budget: full swing with VHIGH - VIN of 0.1 V.
     - Row ``ring_hi_start`` (teadub_ring_hi) and ``ring_hi_swing``.
   * - R4.1
     - ``make sim`` on a fresh clone. The target depended on the virtual environment alone, so every run stopped with no extracted netlist under ``build/merged/``, ``layout/core.py`` stopped where PYTHON_EXE was not set, and the six mismatch samples ran as well.
     - Breaks the README's first command.
     - ``make sim`` builds the layout and its extraction first, PYTHON_EXE defaults to the KLayout Python that CI uses and the Makefile stops with a message naming it when it cannot import ``pya``, and the doubler runs at tt without the mismatch samples.
     - ``make sim`` on a fresh clone with an empty HOME.
   * - R4.2
     - Every corner. The wires between the blocks were 2 fF estimates on each phase and top plate, while the drawn wiring inside the blocks was already 6.6 to 8.7 fF on each phase and 54 to 64 fF on each plate, and nothing measured the top-level wires.
     - Risks every row that the wiring moves (``ratio_light``, ``iq``).
     - The blocks are assembled into one drawn macro, ``teadub``, and every row of ``signoff/teadub.toml`` simulates its flat extracted netlist. The estimated capacitors left ``ip/teadub.spice``.
     - The ``teadub_macro`` configuration (DRC, LVS, LEF and ``macro_ratio``) and every row of ``signoff/teadub.toml``. The README gives the extracted wiring of each phase and plate.
   * - R4.3
     - ss_cold, 0.25 V, 0.1 nA. The ratio was 1.560 against 1.5, six mismatch samples gave 1.547 to 1.572, and ring_hi's start at ff_hot, 0.25 V was 0.910 against 0.9, so a few femtofarads of top-level wire could take either under its limit.
     - Risks ``ratio_light``, ``ratio_light_mismatch`` and ``ring_hi_start``.
     - The floorplan keeps the phase wires under the driver cluster and lands each top plate on its rail with one riser. The mismatch row of the ratio runs at ss_cold as well as tt.
     - ``ratio_light_mismatch`` at tt and ss_cold, ``macro_ratio`` at every corner, ``ring_hi_start``.
   * - MR1
     - Macro, ss_cold, 0.25 V, 0.1 nA. Each femtofarad on every phase costs ring_lo about 2.6% of its frequency there, so an absolute budget of 10 fF a phase would take the ratio to about 1.49.
     - Breaks ``ratio_light`` and ``macro_ratio``; risks ``iq``.
     - Budgets as increases over the separate blocks with their estimated wires: at most 2 fF more on each phase and 20 fF more on each top plate.
     - The extracted wiring of each phase and plate in the README, ``macro_ratio`` at every corner and ``ratio_light_mismatch`` at tt and ss_cold.

   * - R5.1
     - The datasheet gave the CI run of 2a98f05 on the separate blocks with estimated wires, while the README gave the macro.
     - Misleads a user of the datasheet.
     - ``doc/datasheet.md`` is generated (``make photodiode``, ``make datasheet``) from the ``make test`` run of the version that adds the light-load mode, on the extracted macro.
     - The datasheet's header names its run; the README's results name the same run.
   * - R5.2
     - The README's table of extracted wiring on each phase and plate was summed by a script that was not in the repository.
     - A figure with no generator.
     - ``layout/wiring.py`` (``make wiring``) sums the capacitors on each net of the extracted netlists and rewrites the table, which says that it is generated.
     - ``tests/test_wiring.py`` (a netlist with a known sum per net, a capacitor on two nets, a missing and a garbled netlist).
   * - R5.3
     - The macro was 35,181 um2 against the 0.033 mm2 budget, with an empty band right of ring_lo.
     - Misses an area budget of the plan.
     - teadub_speed is placed in that band, inside the frame, so that the mode adds no area. The macro's own excess stays and is listed in ``doc/notes.md``.
     - The LVS area figure of ``teadub_macro`` and ``doc/notes.md``.
   * - R5.4
     - The README said that ip/ held the estimated wires between the blocks, that the macro's CI time was not measured, and that the planted faults were caught in the run of 2a98f05.
     - Misleads a user of the README.
     - Each sentence is brought up to the version that lands.
     - The README, read against the CI run that it names.
   * - R5.5
     - The crossings were run on the schematics only, and teadub_speed has none.
     - Risks the mode outside the three corners.
     - teadub_speed's bench runs once at the crossings that the ranges allow (ss at 70 C, ff at 0 C, sf and fs at 27 C, both VIN ends), outside CI.
     - ``make crossings`` (its ``speed`` bench), results in ``doc/notes.md``.
   * - LL1
     - tt, 0.30 V, no load and 0.1 nA. With k above about 1.88 the slowest ring is never reached, the no-load input rises past 0.8 nA and the efficiency at 0.1 nA falls under 17.5%; at ff_hot, k above 1.91 breaks the 40 nA input.
     - Breaks budgets of the plan.
     - k 1.86 to 1.88 at tt, 0.30 V, at most 1.90 at ff_hot, 0.40 V; 17.5% at 0.1 nA; teadub_speed's draw budgeted at ff_hot (1 nA).
     - Rows ``mode_k``, ``mode_k_ends``, ``mode_k_hot``, ``mode_iq``, ``mode_efficiency``, ``mode_input_hot`` and ``speed_draw_hot``.
   * - LL2
     - tt, step from 0.1 to 2 nA with the photocurrent held at its 0.1 nA value: the doubler needs 5.7 nA at 2 nA, so VHIGH collapses and has no 2 nA value to settle to.
     - Breaks a budget of the plan.
     - The photocurrent is set at the 2 nA point and held through both steps; VIN is printed before and after each.
     - The step bench (``tb/step.spice``), rows ``step_trough``, ``step_overshoots`` and ``mode_step_settle`` (VHIGH within 5 mV of its 2 nA value within 20 ring periods).
   * - LL3
     - tt, step to 2 nA with the ring at its slowest (1.64 ms a period): VHIGH can fall under 0.50 V within 0.4 to 0.9 ms, while one or two decisions a period react too late.
     - Breaks a budget of the plan.
     - A comparator compares all the time and discharges NW through a switch at once; only the transconductor, a few picoamperes, moves NW up. Its tail is 1.5 times the transconductor's, so that NW falls within a ring period; the plan's 0.15 ms is not reached (about 0.5 ms).
     - Rows ``step_trough`` and ``mode_speedup`` (time from the step until NW falls under 0.35 V, listed in ``signoff/pending``); the speed-up level printed by teadub_speed's bench (``fire``).
   * - LL4
     - tt and ff_hot, start-up at 0.25 V, 0.1 nA, with teadub_speed stuck: every start-up row passes while the IP draws about 1 nA more.
     - Breaks the start-up requirement for the loop.
     - Rows on NW before VHIGH first reaches 90% of its final value at every corner, and on the ratio once settled; a planted slip in teadub_speed.
     - Rows ``startup_nw_early``, ``startup_engaged`` and ``mode_startup_k``, and the fault ``swapped_inputs`` (teadub_speed). ``mode_startup_k`` found a start-up that settles with VIN sagged to 0.17 V at tt, listed in ``signoff/pending``. An ideal control on NW that left that state lifted NW to 0.40 V before t90, against the 20 mV of ``startup_nw_early`` (``doc/notes.md``).
   * - LL5
     - ff_hot, load steps across the edge of regulation: the loop acts there and reaches full speed only at 25 to 57 nA, with its upward path set by the wells' junction current.
     - Breaks a row of the specification.
     - Load steps between 0.1 and 100 nA both ways at ff_hot, 0.40 V, with VHIGH above 1.5 VIN throughout and at most two overshoots.
     - Rows ``step_overshoots_hot`` and ``step_ratio_hot``. A slow-down path strong enough for k 1.885 at ff_hot let ``step_ratio_hot`` fall to 1.40, so ``mode_k_hot`` stays listed (``doc/notes.md``).
   * - SU1
     - tt and ff_hot, start-up at 0.25 V, 0.1 nA: t90 ran to the run's own end, with VIN sagged.
     - Hid a missed row.
     - t90 runs to the regulated VHIGH at VIN's target.
     - Row ``startup_low``, listed in ``signoff/pending``.
   * - XC1
     - sf and fs: the detector's threshold and hysteresis, and NW at fs at both VIN ends.
     - Breaks rows at the crossings.
     - None yet, listed.
     - Crossings rows ``pg_rise``, ``pg_hysteresis`` and ``speed_full`` in ``signoff/pending``.

Status
------

R3.1 to R3.6 and RV1 to RV4 were found on the first cut and its revised plan, R4.1 to R4.3 on the drawn blocks, MR1 in the plan of the macro, R5.1 to R5.5 in a review of the macro as it landed, LL1 to LL5 in the plan of the light-load mode, SU1 in the start-up bench, and XC1 at the sf and fs crossings. Every row above is covered by a row of ``signoff/teadub.toml`` or of the block, macro and crossings configurations, and the README gives each figure with the run that made it. A row that is still missed is listed in ``signoff/pending`` with its best figure.
