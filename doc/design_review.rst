Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and again by a second reading of both. Each finding below is a failing case worked through the plan, with its severity, the fix taken and the row, test or run of this project that covers it. Rows are those of ``signoff/teadub.toml`` and its included limits, run by ``signoff run`` in CI.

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

Status
------

The rows that cover DR1, DR3, DR5, DR6 and DR7 pass at every corner they name, on the schematic. The row behind DR2 and DR4, ``ratio_light``, misses at ss_cold because ring_lo runs at 22 to 29 Hz there, and DR8's ``startup_2n`` misses at 6.29 ms. ``startup_low`` passes at ss_cold, but on a start-up that settles at VHIGH = 0.273 V. R2.1 held: on its real top-plate loads ring_hi does not oscillate at ss_cold, so ``ring_hi_swing`` fails there. Each open row is listed with its best figure in ``signoff/pending``. The crossing runs outside CI have not been made yet.
