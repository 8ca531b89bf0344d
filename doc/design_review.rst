Design review
=============

The plan was reviewed before design work by reading and hand calculation against the specification and its locked limits. Each finding below is a case that failed on the plan as first written. Its fix is in the design, and the last column names the test or run that shows it. Every finding is covered by a test or a run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With RXD stuck low, a predictor of taps 7 and 6 predicts zero on every bit, so PASS rises with ERR_COUNT at zero.
     - blocker
     - The checker also counts runs of more than seven ones or six zeros and an all-zero history, and PASS needs 60 transitions.
     - The logic bench's cases rxd_low, rxd_high and rxd_inverted (errors counted, PASS low), co-simulated RXD held low, high and inverted (168 errors each, PASS low), and the misuse run misuse_loopback_open of ``make misuse`` (LPBK held low, ERR_COUNT 168, refused by the measurement), recorded in ``doc/misuse-runs.rst``.
   * - DR2
     - A flat RXD, a late RXD or a deck that never releases RST_N printed zero errors and a full eye.
     - major
     - RXD is aligned with the TXD waveform of the same run at a fixed latency, errors is the larger of ERR_COUNT and the mismatches, and the run fails on a low PASS, a mid-level output or a crossing count that differs from TXD's.
     - ``tests/test_link.py`` on flat, rising-only, one-bit-late, mid-level and garbled cases, and the misuse run misuse_reset_held of ``make misuse`` (RST_N never released, refused by the measurement), recorded in ``doc/misuse-runs.rst``.
   * - DR3
     - VREF asked for 25 uA into 8 kohm, but the unit is 50 uA, so the common mode would settle near 0.4 V.
     - blocker
     - One cascoded unit into 4 kohm of rppd, 4 pF on VREF.
     - tx_dc prints vref_v beside vcm_v at every corner, and the tx_vcm row.
   * - DR4
     - Supply ripple reaches the bridge current through PBIAS lagging VDD and through the source's output conductance, about 20 dB in all.
     - major
     - Cascoded sources with PCAS referred to VDD, PBIAS behind 100 kohm of rppd and 6.2 pF of MIM to VDD, IBIAS with 1.5 pF in every bench.
     - tx_psrr at every corner, printing psrr_db, pbias_lag_mv_per_v and bridge_current_ua_per_v.
   * - DR5
     - At the hot corners the sink's drain falls near 30 mV, NGATE rises past VREF + Vtp and the loop gain can fall below 0 dB.
     - major
     - A wide sink with an overdrive near 0.1 V, the OTA pair's bulk on VDD, ss_hot as a CI corner, and no margin printed when the gain never crosses 0 dB.
     - tx_dc prints ngate_v and sink_drain_v, tx_loop prints loop_gain_db, held at 20 dB by the project row cm_loop_gain.
   * - DR6
     - At ss_cold, 1.08 V and an input common mode of 0.35 V, the comparator's tail has no headroom left.
     - major
     - Input pair near weak inversion with its bulk on its common source, units with an overdrive near 0.1 V, loopback gates under 15 ohm.
     - rx_cm prints tail_margin_mv over 0.15 to 0.35 V, held at 50 mV by the project row rx_tail_margin, and link_loopback and link_channel at ss_cold and ss_hot.
   * - DR7
     - A tester's 50 ohm lines on the link pins take most of the current during loopback, so good dies fail.
     - major
     - The link pins stay off the probe card or behind relays in loopback, and link_loopback loads each pin with its pad only.
     - link_loopback in CI, and ``make loopback-probed`` with a 1 ns, 50 ohm open line on each pin, outside CI, whose refused run is recorded as a limitation of wafer test in ``doc/crossings.rst``.
   * - DR8
     - A model fault judged on the model bench reruns a whole transistor link at every corner, which pushes a sign-off run near 30 minutes.
     - major
     - The model fault is caught by an own command that runs the compiled model alone. Link benches set minutes.
     - The bench times below, and the model fault term_rsil_narrow, whose own command ``python3 benches/model.py swing`` runs the termination block and the model link at tt in about 1.3 s and fails on the slipped copy with a settled level of 283 mV at the receiver pins.
   * - DR9
     - The eye agreement row holds only a maximum. A signed difference, model minus transistors, passes a model eye of 0.45 UI against a transistor eye of 0.85 UI.
     - major
     - eye_delta_ui is the absolute difference of the two eye widths, tested with unequal eyes in both orders.
     - ``tests/test_model.py`` with unequal eyes in both orders, equal eyes and missing or garbled inputs, and the model_eye row at every corner.
   * - DR10
     - The start-up bench's ideal IBIAS source drives the pin to several volts below VSS while VDD ramps, and the PBIAS filter then takes microseconds to recover.
     - major
     - The bench's bias current comes from a kit NMOS mirror, as on the SoC, so the pin never goes below VSS.
     - tx_startup at every corner.
   * - DR11
     - PCAS from a diode into a resistor to VSS follows VDD by only a fifth at 10 MHz, and at ss_cold the supply rejection falls to 11 dB.
     - major
     - PCAS is pulled by a weak-inversion NMOS mirror copy of a unit, and the upper bridge switches were widened to give that sink headroom.
     - tx_psrr at every corner.
   * - DR12
     - CLK_RX equalled CLK, so RXD was sampled one UI after launch with about 0.66 ns to spare at ss_hot that no figure showed, and the measurement assumed a latency of exactly one bit.
     - major
     - The measurement finds the latency as the alignment with the fewest mismatches over 0 to 10 bits, fails a best latency outside 1 to 7, and prints latency_bits, setup_margin_ns and hold_margin_ns. CLK_RX lags CLK by one setting for each rate and mode (0.15 ns at 320 Mb/s, 0.04 and 0.54 ns at 640 Mb/s through the channel and in loopback), the same at every corner.
     - ``tests/test_link.py`` (two bits late passes, eight bits late fails, margins known in both orders), and link_channel, link_loopback and link_640 printing latency and margins at every corner.
   * - DR13
     - The 2 x 50 ohm rsil termination is about 140 ohm at ss_hot, so the level at the receiver pins reaches 275 mV against the 250 mV top of the amplitude window.
     - major
     - Each leg is 24 ohm of rsil in series with 22.9 ohm of rhigh (51 percent rsil at typical), 94 ohm differential at tt and 81 to 114 ohm over the CI corners.
     - rx_term at every corner under the stretch row rx_term, and the project row rx_swing on the settled level at the receiver pins from link_channel, 150 to 250 mV at every corner.
   * - DR14
     - The common mode at the transmitter pins moves with the data by tens of millivolts, which the static rows do not see.
     - minor
     - None required by the specification. The peak-to-peak common mode is printed and will be stated in the datasheet.
     - link_channel printing tx_cm_pp_mv at every corner.
   * - DR15
     - RXD fed the predictor, the counters and PASS in one cycle, about 2.2 ns of setup window at the slow corner.
     - major
     - RXD enters the checker through one flip-flop on CLK_RX, and the verdict of each bit is registered before the counters. Nine fill bits let the checker absorb a latency of up to seven bits at either release of RST_N.
     - The link benches at every corner with their margins, the logic bench's loopback cases at latencies one to seven, and logic_flow's slack at 640 Mb/s with RXD's input delay taken from those margins (``doc/flow.md``).
   * - DR16
     - A slip planted in the schematic of a drawn leaf changes nothing that is simulated, because the benches use the extracted layout.
     - blocker
     - replica_load_scale patches the schematic and the layout script together and is built with ``make layout extracted``. LVS still matches, so it stays a circuit slip.
     - The faults check of ``signoff/monlvs.toml`` (tx_vcm reads 0.29 to 0.31 V in the fault's copy), and replica_finger_open in ``signoff/slvs_tx.toml``, which fails lvs.
   * - DR17
     - Magic extracts one device a finger, 429 in the driver alone, which would make every link run several times slower.
     - blocker
     - ``layout/fold_fingers.py`` folds each set of parallel fingers back into one device with ng and summed w, as, ad, ps and pd, and keeps every capacitor. The four leaves go from 521 fingers to 51 devices.
     - ``tests/test_fold_fingers.py``, the pex check of ``signoff/slvs_tx.toml`` on the folded netlists, and one extracted link_channel at ss_hot timed before the layout keys landed (4 min 2 s with the driver drawn, 3 min 30 s later with all four leaves), which keeps minutes at 15.
   * - DR18
     - A crossing kept as a corner of monlvs would rerun every link row there.
     - major
     - ``make crossings`` runs the block benches at ten crossings from ``benches/crossings.toml`` outside CI. The two that failed are kept as rows of their own configuration, ``signoff/cm_loop_crossings.toml``.
     - ``doc/crossings.rst`` and the CI time.
   * - DR19
     - A bench that no row names never runs in CI, so the termination and the receiver's delays were never printed.
     - minor
     - rx_term and rx_tran get stretch rows (rx_term, rx_delay, rx_delay_skew).
     - Their figures in the CI log.
   * - DR20
     - The receiver took 565 to 851 ps from pin to RXD with 139 ps of rising less falling delay at ss_hot, against 300 ps and 50 ps, and at 640 Mb/s one CLK_RX phase kept 0.059 ns of hold through the channel at ff_hot.
     - major
     - The comparator was redesigned: a tail biased at a quarter of the unit's current density lets an 80/0.2 um pair keep the tail 73 mV beyond saturation at ss_cold, and the pair's diode loads are copied to a rail-to-rail output with one inverter behind it. Drawn and extracted, pin to RXD is now 291 to 411 ps (mean edges) and the skew within 35 ps. The 300 ps budget is still missed after three recorded redesigns (``doc/notes-receiver.md``), so rx_delay stays a stretch row. CLK_RX was set again: 0.15 ns at 320 Mb/s in both modes, and at 640 Mb/s 0.04 ns through the channel and 0.54 ns in loopback.
     - rx_tran at every corner (rows rx_delay_skew and rx_comp_current, stretch row rx_delay), and the rows link_margin, link_margin_loopback, link_margin_640 and link_margin_loopback_640 (at least 0.3 ns of setup and hold at every corner).
   * - DR21
     - TXD to the pins took 512 to 825 ps against the predriver's 150 ps, through a deliberately weak last stage.
     - minor
     - The predriver is an input inverter and two chains of plain inverters (three stages to DP, two to DN) tapering into the bridge gates, with identical 48/16 um last stages whose 3:1 ratio sets the DP and DN crossing near 0.68 VDD. Extracted, TXD to the pins takes 131 to 283 ps and the rising less falling delay is within 2.5 ps. CLK_RX was centred again on the faster transmitter: 2.88 ns at 320 Mb/s, and 1.06 and 0.01 ns at 640 Mb/s through the channel and in loopback.
     - tx_delay at every corner (rows tx_delay and tx_delay_skew), and the link_margin rows.
   * - DR22
     - The common mode follows IBIAS (0.262 V at ss_cold for 20 percent more), and the datasheet gave no IBIAS range.
     - minor
     - The datasheet states the range that holds both windows at every corner, 40 to 55 uA, and how a bandgap-over-rppd IBIAS cancels the rppd's spread in VREF.
     - ``make ibias-sweep`` (tx_dc at 40 to 60 uA and four corners on the extracted transmitter), recorded in ``doc/ibias-sweep-runs.rst``.
   * - DR23
     - The transmitter's spread-out MIMs make it 41,617 um2, against 22,500 um2 for the reference readout ASIC's transmitter.
     - minor
     - The MIMs of slvs_bias and slvs_cmfb_ota lie over their own rows, their bottom plates on a supply, and the driver and predriver are packed. The four leaves take 21,573 um2: 5,798 for the driver, 5,470 for the OTA, 9,566 for the bias and 739 for the predriver.
     - CELL.area_um2 of each drawn leaf in the sign-off table, and DRC and LVS of every leaf with the layout faults.
   * - DR24
     - At DRV 3 and ss_hot the replica path needs more than VREF, and the loop cannot close.
     - blocker
     - The lower switches and their replica are 2.5 times wider (100 and 10 um), the replica load is rsil and rhigh in series as the termination, and the sink is 1200/0.3 um for 4 mA. Extracted, at DRV 3 and ss_hot the loop gain is 32.8 dB, the phase margin 87.9 degrees and the sink's drain 47.8 mV.
     - cm_loop_pm_drv, cm_loop_gain_drv and sink_drain_drv at the four corners, and the first two at the two crossings of ``signoff/cm_loop_crossings.toml``.
   * - DR25
     - At DRV 0 and 1 the sink leaves triode and the phase margin falls to about 25 degrees at ff, wcs, 1.32 V, 0 C.
     - blocker
     - A DRV-selected degeneration between the lower switches and the sink (90, 40, 11 and 3 ohm at DRV 0 to 3, ten times that in the replica) holds the sink's drain at 48 to 73 mV at every setting. Extracted, the least phase margin is 72.0 degrees (ss_cold, DRV 0) at the four corners and 64.5 degrees (ff, wcs, 1.32 V, 0 C, DRV 2) at the crossings.
     - The same rows, and ``make crossings`` with the transmitter's benches at DRV 0 and 3 (``doc/crossings-runs.rst``).
   * - DR26
     - rx_cm read the comparator's tail devices by instance name, which extraction renumbers and folding merges.
     - major
     - rx_cm measures from nets: VDD less the tail net, less the saturation voltage of a tail finger pair that the bench holds on the tail's own bias with its drain forced to the tail's level. On the old comparator's schematic it gave the same figures as before within 4 uV at the four corners.
     - rx_tail_margin at every corner with slvs_rx_comp extracted.
   * - DR27
     - At 640 Mb/s the long channel's loss is mostly a flat shelf, so pre-emphasis gains little there.
     - major
     - Left to the work on pre-emphasis, which judges its gain at 1.28 Gb/s.
     - The work on the modes (long_1280_gain, long_640_errors and long_640_eye).
   * - DR28
     - A boost current dumped straight into the sink holds the boost bridge's top 0.3 V low, so each pulse starts 85 to 170 ps late.
     - minor
     - Left to the work on pre-emphasis, which dumps through a switched rppd.
     - The work on the modes (pe_boost_db and the boost's lag).
   * - DR30
     - The built comparator reached 30.4 mV at mean plus three sigma at ff_hot and 0.15 V common mode.
     - major
     - A 10/0.2 um PMOS mirror holds pd within 0.12 V of the trip.
     - rx_offset and rx_offset_drawn at each corner and common mode.
   * - DR31
     - Datasheet figures for a DRV kick, margins, TXD delay and RST_N hold overstated their runs' conditions.
     - minor
     - Each names its run's conditions, and the loopback test holds RST_N low for the latency.
     - tx_drive, link benches, tx_delay, logic bench.

Check times
-----------

Times of each check in the ``signoff run`` of each configuration on 8 cores that the README's results were taken from, with every analog leaf drawn and every link bench on the extracted pair.

.. list-table::
   :header-rows: 1

   * - Step
     - Check
     - Time
   * - make flow
     - slvs_bist through the stock flow and its DRC, 4 threads
     - 98 s
   * - monlvs
     - spec (every bench at four corners, the long channel's links among them, tx_loop at every DRV setting, 600 offset samples, 50 at each corner and input common mode, the model bench at four corners, logic_bench and logic_flow once)
     - 1237 s
   * - monlvs
     - faults (replica_load_scale rebuilt and run on tx_vcm, replica_drive_segment_missing rebuilt and run on tx_vcm_drv, checker_tap on logic_failures, term_rsil_narrow rebuilt with the layout and run by its own command)
     - 38 s
   * - slvs_tx
     - drc, lvs, pex, spec, faults
     - 9 s, 3 s, 3 s, 7 s, 7 s
   * - slvs_rx
     - drc, lvs, pex, spec (rx_offset_drawn over 600 samples)
     - 6 s, 1 s, 1 s, 49 s
   * - cm_loop_crossings
     - spec (tx_loop at two crossings, at DRV 2 and at every setting)
     - 6 s

Single link runs at one corner with ``signoff sim``, one ngspice thread each and four at once, were last timed before the predriver was tapered, and not timed again. They took 157 to 261 s through the channel and in loopback at 320 Mb/s and 138 to 186 s at 640 Mb/s. The model bench took 97 to 109 s a corner in one thread, of which its transistor link took 51 to 63 s.
