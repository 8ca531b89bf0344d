* SLVS receiver termination
.subckt slvs_rx_term RXP RXN VSS

* pin wiring to the resistors, about 100 um of wide metal each
xwp RXP VSS cparasitic c=20f
xwn RXN VSS cparasitic c=20f

* 50 ohm legs, 8 um wide for 2 mA through 23 contacts at 0.11 mA each
xrp RXP ctap VSS rsil w=8u l=56u b=0
xrn ctap RXN VSS rsil w=8u l=56u b=0

* centre tap, about 2 pF so the common mode is terminated above 1.6 GHz only
xc ctap VSS cap_cmim w=36u l=36u
.ends
