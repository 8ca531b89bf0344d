* SLVS receiver termination
.subckt slvs_rx_term RXP RXN VSS

* Each leg is 24 ohm of rsil in series with 23 ohm of rhigh. The rhigh's -2300 ppm/K
* cancels most of the rsil's +3100 ppm/K, and the total sits at 94 ohm rather than 100
* because that centres I x R in the 150 to 250 mV window over the resistor and
* temperature corners (76 ohm at bcs and 0 C, 114 ohm at wcs and 100 C).

* rsil sections, 10 um wide for 29 contacts at 0.11 mA each against 2.2 mA
xsp RXP midp VSS rsil w=10u l=33u b=0
xsn RXN midn VSS rsil w=10u l=33u b=0

* rhigh sections at minimum length, so 64 um wide (0.6 mA/um allows 38 mA)
xhp midp ctap VSS rhigh w=64u l=0.96u b=0
xhn midn ctap VSS rhigh w=64u l=0.96u b=0

* centre tap, about 2 pF so the common mode is terminated above 1.6 GHz only
xc ctap VSS cap_cmim w=36u l=36u
.ends
