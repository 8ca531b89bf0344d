Design review
=============

The plan was reviewed before design work by reading and hand calculation against the specification and its locked limits. Each finding below is a case that failed on the plan as first written. Its fix is in the design, and the last column names the test or run that shows it. A finding marked *later* belongs to a part that is not built yet and stands in ``signoff/pending`` until it is.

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
     - Co-simulated RXD held low, high and inverted (168 errors each, PASS low). The Icarus logic bench cases and the link_loopback run with LPBK held low are *later*, with the logic bench.
   * - DR2
     - A flat RXD, a late RXD or a deck that never releases RST_N printed zero errors and a full eye.
     - major
     - RXD is aligned with the TXD waveform of the same run at a fixed latency, errors is the larger of ERR_COUNT and the mismatches, and the run fails on a low PASS, a mid-level output or a crossing count that differs from TXD's.
     - ``tests/test_link.py`` on flat, rising-only, one-bit-late, mid-level and garbled cases. A link deck with RST_N held low is *later*, with the logic bench's faults.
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
     - link_loopback in CI. The run with a 1 ns, 50 ohm open line on each pin is *later*, as a make target.
   * - DR8
     - A model fault judged on the model bench reruns a whole transistor link at every corner, which pushes a sign-off run near 30 minutes.
     - major
     - The model fault is caught by an own command that runs the compiled model alone. Link benches set minutes.
     - The bench times below. The model fault itself is *later*, with the model.
   * - DR9
     - The eye agreement row holds only a maximum. A signed difference, model minus transistors, passes a model eye of 0.45 UI against a transistor eye of 0.85 UI.
     - major
     - eye_delta_ui is the absolute difference of the two eye widths, tested with unequal eyes in both orders.
     - *later*, with the model bench.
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

Bench times
-----------

Times of single runs at tt with ``signoff sim``, one ngspice thread each, while up to three other simulations shared the 8 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time of one run
   * - tx_dc, tx_loop, tx_psrr
     - under 5 s
   * - tx_startup
     - 7 s
   * - rx_offset, rx_cm
     - under 5 s a sample
   * - rx_tran
     - 38 s
   * - link_channel
     - 7 min 42 s with a 10 ps print step, before the step was raised to 20 ps
   * - link_loopback
     - 4 min 55 s
   * - link_640
     - 5 min 24 s

A whole ``signoff run signoff/monlvs.toml`` of the tree before rx_tran was added took 10 min 17 s on 8 cores, with the replica_load_scale fault.
