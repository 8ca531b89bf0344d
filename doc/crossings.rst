Crossings and wafer test
========================

The four corners of CI (tt, ss_cold, ss_hot and ff_hot) leave out some combinations that the specification's ranges of process, supply, temperature and passives allow. You run each block's shortest bench at those crossings once, outside CI, with ``make crossings``. It writes ``doc/crossings-runs.rst``, which is included below with every figure, failures too.

Two crossings failed on the first run, both in the transmitter's replica common-mode loop: a phase margin of 39.5 degrees at ff, wcs, 1.32 V and 0 C, and a loop gain of 18.6 dB at ss, bcs, 1.08 V and 100 C. The OTA was mended (see the transmitter notes), and both cases are kept as rows in ``signoff/cm_loop_crossings.toml``, which CI runs. The receiver held every row at every crossing.

The crossings were run again once the faster comparator was drawn, with rx_tran added to the receiver's benches. Every gating receiver row holds at every crossing: the tail margin is at least 73.0 mV (ss, bcs, 1.08 V, 0 C), the termination 75.9 to 114.0 ohm, and the rising less falling delay within 37 ps (sf, 1.08 V, 0 C). The pin to RXD delay misses its 300 ps stretch row at eight of the ten crossings, at 318 to 397 ps, as it does at the CI corners (see the receiver notes). With no mismatch, the offset at a 0.2 V common mode stays within 6.8 mV.

They were run again with programmable drive, the tapered predriver and the packed transmitter, and this time the transmitter's benches also ran at DRV 0 and 3, with tx_drive added at DRV 2. Every gating row held at every crossing and setting. At DRV 0 and 3 the least phase margin was 66.1 degrees (ff, wcs, 1.32 V, 0 C, DRV 0), the least loop gain 26.7 dB (ff, bcs, 1.08 V, 100 C, DRV 0), and the common mode 0.195 to 0.235 V. Vod stayed within 25 percent of (2 + DRV) x 50 mV: 100.4 to 108.7 mV at DRV 0 and 250.6 to 271.9 mV at DRV 3. No new row was needed, because nothing failed beyond the two crossings that signoff/cm_loop_crossings.toml already holds, which now also run at every DRV setting.

Loopback with probed link pins
------------------------------

During loopback the four link pins must be off the probe card or disconnected by relays. ``make loopback-probed`` shows why. It runs link_loopback at tt with a 1 ns, 50 ohm line, open at the far end, on each link pin beside its pad, as a probe card adds them (``signoff sim signoff/monlvs.toml link_loopback_probed --corner tt``). Each line must be charged after every transition, so the differential at the receiver pins needs most of a UI to cross zero and then creeps towards its level over a whole run of bits.

.. list-table::
   :header-rows: 1

   * - CLK_RX phase
     - Result
   * - 0.15 ns (the tester setting before the predriver was tapered)
     - 173 bits, no mismatch, ERR_COUNT 0 and PASS high, but the measurement refuses the run. RXD crosses 105 times for 87 TXD transitions, because the faster comparator follows the lines' reflections through zero, and the differential at the receiver pins never settles before a run ends (22 of 22 runs). The least setup margin is 0.22 ns.
   * - 2.88 ns (the tester setting with the tapered predriver)
     - 173 bits, no mismatch, ERR_COUNT 0 and PASS high, and the measurement refuses the run again. RXD crosses 99 times for 87 TXD transitions, and the least time from an RXD crossing to the next sample is 0.14 ns. The measurement reads 184.8 and -187.4 mV as the level at the receiver pins.

These runs are of the faster comparator, drawn, and the last one also of the tapered predriver, the transmitter with programmable drive and the comparator's 10/0.2 um PMOS mirror (``make loopback-probed``, 2026-12-23). With the first comparator, a phase of 0.56 ns passed with the same refusal on settling, and 0.3 ns gave 108 errors and PASS low, because the sampling instant fell on RXD's crossings.

A pass in loopback with probes on the link pins therefore depends on the phase and proves no amplitude. This is a limitation of wafer test, and the README states the pin states that loopback needs.

.. include:: crossings-runs.rst
