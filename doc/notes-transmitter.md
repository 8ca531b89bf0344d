# Transmitter design notes

Each entry is a failure met while the transmitter was sized, with its cause and the fix now in the netlist.

## Loop gain below 0 dB at ff_hot

The first cut (OTA pair 16/1 um with its bulk on its source, 2/1 um NMOS mirror, 200 um sink) gave a replica loop gain of 22.6 dB at tt, 0.9 dB at ss_hot and -0.8 dB at ff_hot in tx_loop. Two causes added up. The OTA's VREF-side PMOS sat at the edge of saturation at the hot corners, because a bulk on the source removes the body effect that sets the top of NGATE's window (VREF + |Vtp|). The replica's own gain from NGATE to VCMS, which is gm/gds of a sink deep in triode, fell to about -12 dB with the drain at 43 mV.

The pair's bulk now sits on VDD, the pair is 64/2 um and the mirror 6/2 um, which gives about 30 dB in the OTA at every corner. The sink is 800/0.3 um (80/0.3 um in the replica), so its overdrive is near 0.07 V at tt and its gain at the hot corners rises to between -9 and -5 dB. The loop gain is now 21 dB or more at the four corners, held by the project row cm_loop_gain.

## Supply rejection of 11 dB at ss_cold

PCAS first came from a weak PMOS diode into 13 kohm of rppd. A resistor to VSS pulls the diode's node as hard as the diode holds it to VDD, so PCAS followed VDD by only a fifth at 10 MHz, and the cascodes passed the ripple to the source's drain. At ss_cold the bridge current moved by 2.7 mA per volt of ripple.

PCAS is now pulled by an NMOS mirror copy of a PBIAS unit, in weak inversion so that it saturates at about 0.1 V. The upper bridge switches were widened from 60 to 120 um to lower the top node at ss_cold from 0.54 to 0.38 V, which gives the PCAS sink that headroom. The PBIAS filter resistor rose from 58 to 100 kohm. tx_psrr now reads 22 dB at ss_cold and up to 30 dB at ff_hot, against the 20 dB row and short of the 30 dB design target at three corners.

## Start-up bench drove IBIAS to -50 V

tx_startup read a common mode of 0.70 V at 4 us. The bench's ideal 50 uA source kept drawing its current while VDD was still near zero, so the IBIAS pin fell to -5.5 V and the PBIAS line, through its 100 kohm filter, to -6.9 V. The filter then needed several microseconds to recover. A real reference on the SoC is an NMOS mirror and cannot pull the pin below VSS, so the bench's bias source is now a kit NMOS mirror copying an ideal reference, with the 1 Mohm and 1.5 pF beside it. The loop then settles to 0.205 V by 4 us at tt.

## Replica upper switch left at the old size

When the bridge's upper switches were widened from 60 to 120 um, the replica's upper switch stayed at 6 um, so the replica was no longer a tenth of the bridge above VCMS. It was found by reading the netlist. The replica switch is now 12 um. With it, tx_loop reads 22.6 dB of loop gain at ss_hot (21.4 dB before) and a phase margin of 62.4 degrees at ss_cold (67.8 degrees before), and tx_dc still holds the amplitude and common mode at tt, ss_hot and ff_hot.
