..
   ---------------------------------------------------------------------------
   design_review.rst   Findings of the plan's design review
   ---------------------------------------------------------------------------

==============================
fescue-txclk design review
==============================

1. Result
=========

The plan was reviewed against the specification before design work began, by
reviews that saw only the requirements and the plan and hunted concrete failing
cases. Each finding below was worked through the plan's own numbers, and the
plan now carries its fix. A second reading of the plan added R2-1 and R2-2.
DR-13 to DR-21 come from a reading of the first loop, DR-22 to DR-32 from a
reading of the built loop with runs at the corner crossings, and DR-33 to
DR-37 from a reading of the revised plan.
The last column names the test or run that covers each finding. "Not yet run"
marks a test that belongs to a part which is not built; such parts are listed
in signoff/pending.

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - Both tanks sit near the supply, so the DILFD's injection switch sees
       gate, drain and source near 1.8 V with its body at 0 V. Its threshold
       with body effect is 0.85 to 1.0 V at ff and cold, so the locking range
       collapses.
     - High
     - The injection gate is AC-coupled from the VCO through MIM and biased
       above threshold through res_high_po. A PMOS source at the DILFD coil's
       centre tap holds its tank near 0.9 V.
     - dilfd_track at tt, ss and ff, printing the locking range on each side
       at 4.7 and 5.1 GHz and the VCO's peak node voltage.
   * - DR-2
     - At ss the DILFD outputs sat at 1.71 V, and the CML divider's off clock
       transistor kept more than Vth of gate drive unless the swing exceeded
       about 0.45 V.
     - High
     - The CML divider's inputs are AC-coupled and biased near 0.9 V.
     - cml_div2 bench at tt, ss and ff, printing the ratio and the smallest
       input amplitude that still divides, and a case driven by the real VCO
       and DILFD.
   * - DR-3
     - After an open-loop band search the residual error needed up to 0.65 V
       of Vctrl travel around the preset, past the end of the pump's window at
       1.71 V, so the loop sat at the rail.
     - High
     - Kvco of 200 MHz/V +-15% in the lock window, the final band chosen in
       closed loop by two window comparators, and the preset at vdd/2.
     - cp bench compliance at each corner, and the model bench's sweep of 32
       reference frequencies with its vctrl_margin row, at tt, ss and ff
       (run).
   * - DR-4
     - The VCO's range had no margin for the DILFD rows: 5.31 GHz x 0.96 at ss
       fell below 5.1 GHz.
     - High
     - Nominal range of 4.45 to 5.40 GHz, 2.2% band step, about 80% overlap.
     - vco_tune and dilfd_track at tt, ss and ff with Vctrl held to 0.35 V
       and vdd - 0.35 V, the pump's designed compliance.
   * - DR-5
     - Each AC-coupled varactor network loads Vctrl with its coupling and
       varactor capacitance, 1.2 to 4 pF for both tanks against a C2 of
       0.5 pF, which gave 1 to 4 dB of peaking.
     - High
     - C2 was planned at 0.82 pF in all, of which at most 0.5 pF is the
       measured varactor load. The load measured on the schematic is 1.9 to
       2.2 pF, so the pump and filter were scaled by two (200 uA, 11 kohm,
       92 pF) and the load alone serves as C2, which keeps the C2 pole above
       three times crossover by calculation.
     - vctrl_ac bench at tt, ss and ff (run; the 0.5 pF row is missed and
       listed). The loop bench measures the same load and puts it on Vctrl in
       its settling run (run). The model's bandwidth and peaking with it are
       not yet run.
   * - DR-6
     - A loop stuck 0.25% off frequency read exactly 64 in most 64-cycle
       windows, so lock was declared and loss of lock never fired.
     - High
     - Lock and loss of lock use a running count difference that is never
       cleared while locked, and loss of lock fires at three counts.
     - Logic bench case vctrl_clipped: loss of lock flagged, no steady lock
       (run).
   * - DR-7
     - The band search hung waiting for a handshake from a dead fb2 domain.
     - Medium
     - Free-running Gray counters in the fb2 domain are sampled every
       clk_logic cycle, so a dead fb2 counts zero and cal_fail is set.
     - Logic bench cases fb2_low_from_reset, fb2_stop_mid_window and
       vco_dead: cal_fail within 1024 cycles (run).
   * - DR-8
     - Two decisions with swapped inputs say nothing when the input is smaller
       than the offset, so a 9 mV offset used most of the duty budget.
     - Medium
     - The whole 6-bit search runs direct and swapped and the mean code is
       loaded. The input pair is sized for an offset sigma of 5 mV.
     - comp_trip bench (trip points, run). Logic bench cases duty_offset_plus
       and duty_offset_minus at +-20 mV end on the zero-offset code (run).
       The duty bench's 10 samples are not yet run.
   * - DR-9
     - The end-band rule set cal_fail for a target 0.6% inside the bottom
       band that the loop could reach.
     - Low
     - cal_fail comes from the Vctrl check failing at an end band, from two
       band steps without lock, or from no lock within 256 cycles after a
       passing check.
     - Logic bench cases bottom_band_inside (locks on band 7) and
       bottom_band_beyond (cal_fail) (run).
   * - DR-10
     - The CI time budget left out the faults, which rerun their rows at every
       corner.
     - High
     - The whole sign-off run, faults included, stays under 150 CPU minutes.
     - CPU minutes of the whole sign-off run, printed by CI.
   * - DR-11
     - The lock-time budget used the 78.125 MHz logic clock where 75 MHz
       applies.
     - Low
     - The budget is taken at 75 MHz (10.3 us, 11.8 us with a second band
       step).
     - Model bench lock-time row over 32 reference frequencies at tt, ss and
       ff (run).
   * - DR-12
     - A DILFD out of lock free-runs, the loop locks its free-running
       frequency, and fb2 counts right while the VCO is elsewhere.
     - High
     - No on-chip fix, because the logic has no independent measure of the
       VCO frequency. Design margin holds the hazard off.
     - dilfd_track at every corner and the divide ratio of 32 counted on
       transistors by the loop bench (run). The model's DILFD asserts when
       the VCO leaves its fitted locking range, and the model bench fails on
       any such exit (run). The own_dilfd_tracking row on the free-running
       DILFD against half the VCO (dilfd_free bench) holds the tracking
       budget at every corner (run).
   * - R2-1
     - One comparator cell must decide at 0.45 V, 1.26 V and near the supply
       at 1.71 V. An NMOS pair is off at 0.45 V at ss and cold, a PMOS pair
       is off at the other two, and no transistor run used the low check.
     - High
     - The low Vctrl check uses comp_lo, a PMOS-input version of the
       comparator. Each comparator's trip point is measured at its own
       threshold at every corner.
     - comp_trip bench at tt, ss and ff (run), with the NMOS cell's answer at
       0.45 V printed beside it. The model bench measures each comparator's
       trip point and sign at its corner and hands them to the model (run).
   * - R2-2
     - The plan neither draws nor extracts the DILFD, so its rows can pass on
       the schematic while the drawn bank and wiring add about 7% of tank
       capacitance, which moves the free-running frequency by 3.3%, outside
       the 3% locking range.
     - High
     - The DILFD is to be drawn in Magic as its own block with a
       configuration of kind analog. dilfd_track and the loop are then run on
       its extracted netlist, and the VCO's fixed capacitance and wire loads
       are matched to it.
     - The DILFD's configuration (DRC, LVS, extraction and dilfd_lock), and
       dilfd_track, the loop and the spur bench on its extracted netlist at
       tt, ss and ff in the CI run (run). The fixed MIM was trimmed to the
       extracted wiring.
   * - DR-13
     - Each tank fed its varactor network through 20 kohm (VCO) and
       100 kohm (DILFD), a pole near 4 MHz. The VCO's tuning node lagged
       Vctrl by 21 degrees at 2.5 MHz, which gave about 59 degrees of phase
       margin and 0.86 dB of peaking, not the 0.5 dB of a bare capacitor on
       Vctrl.
     - High
     - The feed resistors are 2.0 kohm (VCO) and 9.3 kohm (DILFD), which puts
       both poles above 55 MHz with equal RC. The settling run keeps both
       varactor networks on transistors and drives the fitted VCO from its
       tuning node. The model and the spur bench take the measured network.
     - vctrl_ac sweep from 100 kHz to 100 MHz with its load and transfer
       rows, and the model bench's bandwidth and peaking at every lock point,
       at tt, ss and ff (run).
   * - DR-14
     - The pump had no enable, so during the band search it moved Vctrl about
       0.1 V off vdd/2 through the preset's tap.
     - Medium
     - pump_en gates up and dn in the pump's drivers while the PFD runs on.
       The logic holds it low while preset is closed and during the Vctrl
       check.
     - own_pump_off_current row of the cp bench with pump_en low, at tt, ss
       and ff, and the model bench's lock-time sweep (run).
   * - DR-15
     - The sign-off's CPU budget failed on the plan's own numbers, 280 CPU
       minutes with the faults against 200.
     - High
     - The settling run is shortened, the noise budget runs only in the model
       bench at ss, and the DILFD fault reruns a 20-second bench.
     - CPU minutes of the whole sign-off, printed by CI (run).
   * - DR-16
     - The logic's comparator polarities, its duty decision and its pump reset
       code disagreed with the built cells.
     - High
     - The RTL follows the built cells: q_lo is high above 0.45 V, the duty
       comparator inverts itself while chop is high and is read as it comes,
       and icp resets to code 2 (200 uA). The model takes each comparator's
       trip point and sign from its block run.
     - comp_trip rows own_comp_low_decides and own_comp_chop_inverts with the
       sign_lo figure, the cp bench's current at each trim code, the model
       bench's sweep with measured signs, and the logic bench's window-edge
       cases (run).
   * - DR-17
     - The DILFD gate fault patched the schematic, which no bench simulates
       once the layout lands, and it reran a 6-minute bench at every corner.
       It also did not move dilfd_fin_min at ss.
     - High
     - The fault is caught by own_dilfd_tracking on the dilfd_free bench, a
       free-running DILFD against half the VCO, about 30 CPU seconds a
       corner. Its patch changes the layout script as well as the schematic,
       and its build step draws and extracts the layout again.
     - The fault entry, caught at tt, ss and ff in the CI run on the
       extracted layout (run).
   * - DR-18
     - Trimming the VCO to follow the extracted DILFD would lose the 5.1 GHz
       row at ss.
     - High
     - The DILFD's own fixed MIM is reduced from 6.56 to 5.24 um a side for
       the extracted wiring capacitance, and its bank plates are enlarged by
       9% in area to restore each bit's step. The VCO is unchanged.
     - dilfd_free, dilfd_track and dilfd_lock on the extracted layout at tt,
       ss and ff in the CI run (run).
   * - DR-19
     - own_vctrl_load held the load under 0.5 pF while the filter uses it as
       C2.
     - Low
     - The row is replaced by own_vctrl_load_min (at least 1.2 pF),
       own_vctrl_load_max (at most 2.4 pF) and own_vco_tune_transfer (at
       least 0.707 at 20 MHz).
     - vctrl_ac at tt, ss and ff (run). Both load rows are met since the
       VCO's vdd slice was rescaled behind a larger coupling, with 0.18 pF
       of MIM on Vctrl.
   * - DR-20
     - The README's main job ran 18.5 minutes and exited with an error.
     - Medium
     - The loop bench prints every row's figure, model_error_pct included, and
       the README gives its duration.
     - make loop and make test on a fresh clone with an empty HOME (run).
   * - DR-21
     - At ff the loop could lock at the bottom of the window, where Kvco falls
       to 117 MHz/V, which gave 1.73 MHz of bandwidth and 1.04 dB of
       peaking. The band search kept a bank bit only at or above the target
       count, so it always chose the slowest band still faster than the
       target at vdd/2, and every lock lay up to one band step below the
       preset.
     - Medium
     - The search keeps a bit down to one count under the target, which
       centres the lock points on the preset, and the filter resistor is
       raised from 11 to 12.6 kohm, so the lowest Kvco on a lock point still
       gives at least 2.2 MHz and at most 0.7 dB.
     - The model bench, which prints the local Kvco, bandwidth and peaking at
       the lock point of every reference frequency, at tt, ss and ff (run).
   * - DR-22
     - The VCO moves by -246 MHz/V with vdd at tt (against a Kvco of
       200 MHz/V), because its tank, tail and varactor ladder sit on vdd.
       10 mV peak to peak near the loop bandwidth would give about 25 ps peak
       to peak at the output (an estimate from the static pushing).
     - High
     - The VCO's tank, tail mirror and ladder move to vdd_vco, the output of
       a low-dropout regulator (vreg) with its own reference.
     - Not yet run. The vreg cell, its bench and the ripple bench are not
       built (signoff/pending).
   * - DR-23
     - At the slow-cold crossing the model bench gave 2.03 MHz, 0.97 dB and
       an estimated 1.19 ps, with the VCO's tail current at 4.06 mA and its
       swing at 0.73 V peak to peak. The three tied corners never reach it.
     - High
     - ss_cold and ff_hot are corners of the sign-off. The VCO's tail current
       is to be held over temperature and its filter pole moved below
       10 kHz.
     - Every row at the five corners in the CI run (run). The tail current's
       hold over temperature is not built (signoff/pending).
   * - DR-24
     - At ss_cold the model bench stopped on its divide check, which compared
       mean frequencies over different spans while the VCO settled (ratio
       error 2.9e-4 against 3e-4), although the DILFD divided exactly.
     - High
     - The check counts both outputs' edges over one window and fails only
       on a slipped cycle.
     - The model bench at ss_cold in the CI run (run), and the tests of the
       divide check with a settling chirp, a slipped cycle and garbled input
       (run).
   * - DR-25
     - Bandwidth and peaking were judged only where 32 searches lock, while
       the window check accepts any Vctrl inside it (1.65 to 1.89 MHz and
       1.05 to 1.10 dB at ff with Vctrl at 0.475 V).
     - High
     - The model bench is to sweep every band that can hold lock from the
       window's low trip to its high trip.
     - Not yet run. The window sweep is not built (signoff/pending).
   * - DR-26
     - The window check comes 1.57 us after the preset opens, while R C1 is
       1.39 to 1.55 us, so a band settling up to 40 mV outside the window is
       kept.
     - High
     - The window is to be checked again on settled Vctrl once lock is first
       declared.
     - Not yet run. The second check is not built (signoff/pending).
   * - DR-27
     - A lost reference stops clk_logic with lock and pump_en high, and the
       PFD drives Vctrl to a rail.
     - High
     - A watch clocked by fb2 is to clear lock and pump_en and set a sticky
       status bit.
     - Not yet run. The watch is not built (signoff/pending).
   * - DR-28
     - The VCO's vdd varactor slice sees 1.96 V at ff, band 0, Vctrl 0.35 V.
     - Medium
     - No 1.8 V device may see more than 1.95 V with Vctrl anywhere from 0 V
       to vdd. The slice is to take its bias from vdd_vco or a lower tap.
     - Not yet run. The stress figure is not built (signoff/pending).
   * - DR-29
     - The settling run was still falling by 0.2 ps a cycle at tt when the
       step came, and at ss it rested at -19.3 ps against -1.84 ps in the
       spur bench.
     - Medium
     - The settling run starts at the model's lock, less the charge that the
       pull-in adds to C1, with fb 540 ps late. It stops once three
       successive ten-cycle windows drift by under 0.05 ps a cycle, and takes
       the step in the same run. The fb receiver's delay is taken on its
       second cycle, which removed an 11 ps offset.
     - own_rest_drift at tt, ss and ff, with both step overshoots and the
       correction charge per ps beside the pump's gain, printed by the loop
       bench in the CI run (run).
   * - DR-30
     - The noise budget left out the reference path and the divider chain,
       whose noise is multiplied by N squared inside the loop bandwidth.
     - Medium
     - Their noise is to enter the budget with a share of its own.
     - Not yet run. The reference path's and dividers' shares are not built
       (signoff/pending).
   * - DR-31
     - The sign-off took 220.0 CPU minutes and 48.6 minutes at three corners,
       and two more corners add about 70 CPU minutes.
     - Medium
     - The settling run stops at rest with the step in the same run, the
       ten-cycle runs start beside it from the model's rest, the noise budget
       runs only at ss and ss_cold, and the stopped tanks left the DILFD
       benches. The noise budget stays a part of the model bench, because the
       locked jitter rows read that bench's figure. The block, model, spur and duty benches were shortened
       without dropping a figure.
     - The CPU and wall time that CI prints, recorded for every CI run in
       the failure note on the sign-off's time (run).
   * - DR-32
     - The README put the 25-minute main job before the half-minute tests,
       make layout failed without naming PDK_ROOT and left an old
       extraction beside a deleted GDS, an empty CORNER gave an argument
       error, make plots relied on PYTHON_EXE, and nothing said that
       signoff_wall is a row that signoff does not judge.
     - Low
     - The README lists make test first and says how the pending list's two
       kinds of row relate to the verdict. The Makefile defaults PDK_ROOT and
       PYTHON_EXE and checks both, checks CORNER against the five corners,
       and removes the GDS and its extraction together.
     - make test and make loop on a fresh clone with an empty HOME, and make
       with an empty CORNER, CORNER=nokit and PDK_ROOT at a folder with no
       kit (run).
   * - DR-33
     - The DILFD's varactor ladder and top slice would stay on vdd while the
       VCO's move to vdd_vco, a tracking shift of about 0.5% over the supply
       range.
     - High
     - The DILFD's ladder and top slice take vdd_vco through the same taps as
       the VCO's.
     - Not yet run. vdd_vco is not built (signoff/pending).
   * - DR-34
     - Temperature moves a locked VCO by 0.5 to 0.9% at one process corner,
       0.25 to 0.29 V of Vctrl, so a band accepted near a trip drifts past
       the pump's compliance edge.
     - High
     - The drift is to be cut, or Vctrl re-centred slowly in lock.
     - Not yet run. The model case with both temperature ends is not built
       (signoff/pending).
   * - DR-35
     - The ripple budget left almost nothing for the paths other than the
       VCO.
     - Medium
     - The 3 ps is split before design, 1.5 ps for the VCO through vreg and
       1.5 ps for every other path.
     - Not yet run. The ripple bench is not built (signoff/pending).
   * - DR-36
     - The plan's CPU table left out the benches still to come and priced the
       loop and model benches under their measured floors.
     - High
     - The table prices every bench at five corners, 197 CPU minutes in all.
       The settling run starts at the model's lock and stops at rest, and no
       bench is dropped.
     - The CPU and wall time that CI prints, recorded for every CI run in
       the failure note on the sign-off's time (run).
   * - DR-37
     - model_agreement is shown only at the tied corners, while the model
       alone carries the crossings.
     - Medium
     - The loop rows stay at tt, ss and ff. The loop bench is to run at
       ss_cold too once the sign-off has room in its budget.
     - model_agreement at tt, ss and ff in the CI run (run). ss_cold is not
       run yet (signoff/pending).
   * - DR-38
     - Near lock the PFD and pump gave up to 1.7 times their DC charge per
       picosecond.
     - High
     - Flat-topped PFD pulses and a width-preserving switch drive. The
       pump's gain is now set as DR-39 says.
     - own_loop_bandwidth_near_lock, own_loop_peaking_near_lock (model
       bench, run).
   * - DR-39
     - On the loop's own Vctrl node the PFD and pump gave 0.75 to 0.89 of
       their DC current.
     - High
     - Narrower cascodes, stronger sources, gain measured moving.
     - own_loop_bandwidth_least_kvco, own_loop_peaking_least_kvco (model
       bench, run).
