# Layout notes

The four transmitter leaves are drawn by one klayout.db script, `layout/slvs_tx_layout.py`, from the kit's PCells (nmos, pmos, rsil, rppd, cmim, ptap1, ntap1, via_stack) and straight rectangles at computed coordinates. You build them with `make layout`, which writes `build/gds/<leaf>.gds` with one top cell named as the leaf. `signoff/slvs_tx.toml` lists the four leaves with those layouts and their schematics in `ip/`, and runs the tx_dc bench for the row tx_vod_drawn.

![Drawn transmitter leaves](slvs_tx_layout.png)

The picture shows, from the left, slvs_tx_driver, slvs_cmfb_ota, slvs_bias and slvs_tx_predriver. It is rendered from the built GDS by `layout/render_layout.py build/gds doc/slvs_tx_layout.png`.

## Floorplan

Every leaf is a stack of horizontal rows, with a routing channel under each row:

- A transistor row holds PCells side by side with their fingers vertical. An NMOS row has a ptap1 strip 1 um high under its whole length, and a PMOS row an ntap1 strip with one NWell and one pSD over the row.
- A gate bar of poly, contacted to Metal1, joins the gates of one net above the fingers. A Metal1 riser takes it up to the channel above.
- Each source and drain stripe drops on Metal3 to the channel below, where it lands on a horizontal Metal2 track of its net. The tap strip carries its own supply track.
- A net that reaches more than one channel, and every port but TXP and TXN, has a vertical Metal3 trunk on the right of the leaf. VDD and VSS trunks are 1.2 um wide and the others 0.6 um.
- Resistors lie along x in a row of their own.
- A MIM capacitor is laid over the rows after they are drawn (Canopy in the script). Its bottom plate (Metal5) is on a supply and comes down to that supply's trunk through a via stack under the plate. Its top plate (TopMetal1) reaches its trunk through a via stack beside the plate.

The kit allows a MIM over devices and their wiring. The MIM rules of the layout rules document (section 6.11) and of the DRC deck (MIM.a to MIM.h) limit only the MIM itself, the Metal5 around it (0.6 um, MIM.c), the TopVia1 in it and the space from other TopMetal1 (0.6 um, MIM.e). Activ, GatPoly and Metal1 to Metal4 may therefore run under a plate, while no other Metal5 may. The leaves' wiring stops at Metal3, except for one Metal4 strap in slvs_bias.

| Leaf | MIM | Top plate (TopMetal1) | Bottom plate (Metal5) | Under the plate |
|---|---|---|---|---|
| slvs_cmfb_ota | 72 x 72 um, 7.8 pF | NGATE | VSS | the pair, the tail and the mirror with their channels |
| slvs_bias | 64 x 64 um, 6.2 pF | PBIAS | VDD | every transistor row, both rppd and their channels |
| slvs_bias | 26 x 26 um, 1 pF | PCAS | VDD | the lower ends of the trunks |
| slvs_bias | 52 x 52 um, 4 pF | VREF | VSS | the end of the VSS strap |

A plate couples to the wiring under it, so every bottom plate is on VDD or VSS, where it shields that wiring from the top plate.

Port labels are text on the metal's own layer with datatype 25, on the port's trunk (Metal3, 30/25) or on its track (Metal2, 10/25). slvs_tx_driver keeps the rows and the gate bars but routes its stripes over the rows and has no trunks (see below).

| Leaf | Size (um) | Area (um2) | Devices | Fingers drawn | Dummy fingers |
|---|---|---|---|---|---|
| slvs_tx_driver | 99.5 x 58.3 | 5798 | 36 MOS, 4 rppd, 2 rsil, 2 rhigh | 451 | 8 |
| slvs_cmfb_ota | 73.2 x 74.7 | 5470 | 5 MOS, 1 MIM | 45 | 10 |
| slvs_bias | 146.7 x 65.2 | 9566 | 8 MOS, 2 rppd, 3 MIM | 31 | 12 |
| slvs_tx_predriver | 34.4 x 21.5 | 738.7 | 12 MOS | 62 | 0 |

The areas are signoff's CELL.area_um2 figures from `signoff run signoff/slvs_tx.toml --only drc,lvs`. In slvs_bias and slvs_cmfb_ota the plates set the outline, because the rows fit under them. slvs_bias is its three plates side by side, which is the smallest arrangement of the three squares once their spacings are counted, and slvs_cmfb_ota is its plate with the top plate's via stack below it. With the MIMs beside the rows the two leaves took 19,933 and 10,264 um2.

### slvs_tx_driver

The driver is packed more tightly than the other leaves. Its Metal2 runs mostly over the rows themselves: each row carries horizontal lines at fixed heights, several nets end to end at one height, and a stripe, a resistor terminal or a gate bar meets the line of its net through Via1 where the line crosses it. Vertical Metal3 links join the lines and tracks of one net, and the script places each link where Metal3 is free, stretching a line to it when nothing else shares its height. The channels hold only the gate bars that rise into them and the few stripes that drop or rise to a track, so there are no trunks. The nets that carry the link current (top, TXP, TXN, low, sink, VDD and VSS) have 2 um lines and tracks, 4 mA in Metal2, and up to four links of 1 um. Every port is labelled on its line or track (Metal2, 10/25). The script checks the spacing of Metal2 and Metal3 between nets as it draws.

From the bottom, the rows are:

1. The sink row. The sink is one nmos PCell of 68 fingers (20/0.3 um), whose three middle drain stripes are the replica sink (6 fingers) and whose end fingers are dummies. Beside it lie the two degeneration rppd (20 um wide, turned so that their terminals stand upright), then a stack of the two replica rsil bars (1/33 um) under the two rhigh (6.4/0.96 um) and the replica's two degeneration rppd. The sizes of the replica load come from `REPLICA_RSIL_WIDTH` and `REPLICA_RHIGH_WIDTH` in the script, and the heights of its lines follow from them.
2. The bridge row on 5 um fingers. The two upper switches share one diffusion with the top node on every other stripe, TXP on the left half and TXN on the right half, and their top stripes rise to the 2 um top track above. The lower switches stand outside them, mirrored, so TXP and TXN share one line. Then come the degeneration switches on one diffusion (DRV0 to deg1, then DRV1 and drv3 straight to low), the replica's lower switch, degeneration switches and upper switch, and the NMOS of the segment select and of the DRV 3 decode.
3. The cascode row (6/0.3 um fingers). Main units of one run share their top stripes, each replica unit group stands on a diffusion of its own with rep_top on its outer stripes, and a dummy unit stands at each end. The decode PMOS stand at the right end, where their stripes and gates meet Metal2 lines over the row.
4. The source row, one pmos PCell of 112 fingers (6/0.5 um). Every unit has its mid stripe between two VDD stripes that it shares with its neighbours, and the end fingers are dummies. The VDD line over this row feeds the sources.

The 55 cascoded units stand in the same order in rows 3 and 4. The order is mirrored about the replica's DRV0 unit in the middle, the main units of the three segments (20, 10 and 20) alternate evenly in each half, and the replica's DRV1 and always-on units stand side by side at the middle of each half. Every segment of the main bridge and of the replica therefore has its centroid at the row's centre. The six mid nets (src_a, src_b, src_c, rep_a, rep_b and rep_c) have a line over each of the two rows, joined by three links for each main segment and one for each replica segment.

### slvs_cmfb_ota

The input pair is split over two PMOS rows, one pmos PCell of 16 fingers (4/2 um) in each, with the sources shared. The two-finger units run ABBA ABBA in the lower row and BAAB BAAB in the upper one, where A is the VCMS side and B the VREF side, so both halves have the same centroid along x and along y. A dummy unit stands at each end of each row, and the tail (one 3/0.5 um finger) at the left end of the lower row. The NMOS mirror is one two-finger PCell of 6/4 um fingers (mirror, VSS, NGATE) with a dummy finger of the same size at each end, in the row below.

The three rows and their trunks take 64.0 x 35.5 um, and the 7.8 pF MIM is laid over them from the lower left corner. Its bottom plate is on VSS, through a via stack on the VSS trunk. Its top plate comes down to the NGATE trunk through a via stack just below the plate, which adds 1.5 um to the height of the leaf.

### slvs_bias

The NMOS PCAS sink and its diode share one diffusion as two-finger units in ABBA order, with a dummy at each end. The PMOS unit copies (the IBIAS diode, the PCAS source and the VREF source) are the bridge's two-finger units at the same pitch and orientation, with the weak PCAS diode at the end of the row. Their cascodes stand above them, with a dummy unit where a copy has no cascode and at each end. The 4 kohm rppd (straight) is in a row of its own at the bottom, and the 100 kohm rppd (bent twice, three segments of 65.18 um) at the top.

The 6.2 pF MIM is laid over the rows, with the 1 pF and 4 pF MIMs beside it on the right. The PBIAS and PCAS MIMs share one Metal5 plate on VDD, which the VDD trunk reaches through a via stack under the PCAS MIM. The VREF MIM has a plate of its own on VSS, reached by a Metal4 strap from the VSS trunk under the shared plate. The three top plates come down to their trunks through via stacks in the room above the PCAS MIM, placed one above the other so that their TopMetal1 keeps 1.64 um apart (TM1.b).

The wiring capacitance of the nets that the MIMs hold, and of the OTA's inner nodes, comes from `signoff extract layout/extract.toml slvs_bias slvs_cmfb_ota`. The table compares it with the drawing that had the MIMs beside the rows.

| Leaf | Net | MIMs beside the rows (fF) | MIMs over the rows (fF) |
|---|---|---|---|
| slvs_cmfb_ota | NGATE | 51.7 | 52.6 |
| slvs_cmfb_ota | mirror | 36.1 | 44.9 |
| slvs_cmfb_ota | tail | 32.1 | 45.6 |
| slvs_cmfb_ota | VCMS | 46.4 | 49.7 |
| slvs_cmfb_ota | all wiring | 167.4 | 201.2 |
| slvs_bias | PBIAS | 61.3 | 33.2 |
| slvs_bias | PCAS | 83.4 | 50.5 |
| slvs_bias | VREF | 43.9 | 35.5 |
| slvs_bias | all wiring | 327.1 | 241.9 |

NGATE carries 7.8 pF of MIM, so its 0.9 fF more is of no account. Most of the OTA's increase (26 of 34 fF) is coupling to the VSS plate above the rows.

### slvs_tx_predriver

Two rows, NMOS below and PMOS above, with each inverter's PMOS over its NMOS. From the left they hold DP's last stage, the two inner stages of the DP chain, the input inverter, the inner stage of the DN chain and DN's last stage. Every device has an even number of fingers, with its output on the inner stripes. The DP chain's nets have their trunks on the left, and the DN chain's nets, txd_b and TXD theirs on the right. DP and DN therefore leave the leaf as mirror images, and most tracks are shared end to end by one net of each side, so each channel has three or four tracks.

TXD's track and trunk are kept away from txd_b, which swings the other way at the same moment. Beside each other their coupling was 3.9 fF, and apart it is 0.8 fF. Extraction finds 103 fF of wiring in the leaf, and the inner nets carry the following:

| Net | Wiring (fF) | Gates it drives (um) |
|---|---|---|
| txd_b | 15.3 | 26 |
| dp1 | 16.8 | 24 |
| dp2 | 20.8 | 64 |
| dn1 | 18.7 | 64 |
| TXD | 7.7 | 6 |

The DP chain has two inner nets to the DN chain's one. With equal first stages, tx_delay run with the leaf's folded netlist in place of its schematic (the other leaves as schematics) put DP's rising edge 11 ps behind DN's at tt and 17 to 19 ps behind at the ss corners, against the 20 ps allowed. The first PMOS of the DP chain (xdp1_p) is therefore 10 um against 8 um in the DN chain, drawn as four fingers of 2.5 um so that the PMOS row stays 4 um high. The same run then gives a DP and DN skew of 3.5 to 7.7 ps over the four corners.

## Dummies

A dummy has its gate, source and drain on its rail: a PMOS dummy entirely on VDD and an NMOS dummy entirely on VSS. Its gate bar is tied down to its outer stripe in Metal1. LVS drops such shorted devices, so the layout and schematic device counts agree: 56 devices and ports in slvs_tx_driver, 12 in slvs_cmfb_ota and 19 in slvs_bias, with the dummy fingers present in Magic's flat netlist and absent from the matched one.

## Schematic changes

The cparasitic wire loads of slvs_bias, slvs_tx_predriver and slvs_tx_driver were removed, because extraction gives the wiring capacitance and LVS would refuse them. Every w and l is unchanged, and ng equals the fingers drawn. The driver's sink and replica sink are drawn on 20 um fingers, so their ng is 60 and 6, and the as, ad, ps and pd of every driver device are those of the drawing, read from its folded extraction.

The PBIAS filter is `rppd w=0.5u l=65.18u b=2`, the PCell's own segment length and bend count. The kit's model gives it an effective length of 196.99 um against 197 um for the straight bar. Magic extracts it as one straight rppd of 197.9 um, which is 0.5% more resistance in a simulation of the extracted netlist.

Each MIM is drawn with its top plate (TopMetal1) on the net that comes first on the cap_cmim line. LVS refuses the leaf if the two are swapped, which was checked on slvs_cmfb_ota.

## Checks

| Check | Command | Result |
|---|---|---|
| DRC and LVS | `signoff run signoff/slvs_tx.toml --only drc,lvs` | 4 of 4 pass each |
| Layout fault | `signoff run signoff/slvs_tx.toml --only faults` | caught, lvs fails |

The tx_dc bench on the leaves as drawn, extracted and folded by `make extracted` (`signoff sim signoff/slvs_tx.toml tx_dc --corner CORNER`), gives these amplitudes for the row tx_vod_drawn (150 to 250 mV):

| Corner | vod_mv | vcm_v |
|---|---|---|
| tt | 209.2 | 0.218 |
| ss_cold | 200.6 | 0.213 |
| ss_hot | 201.7 | 0.213 |
| ff_hot | 216.0 | 0.219 |

The schematic gives 209.2 mV and 0.218 V at tt (`--schematic`). The common mode is the higher of the two polarities.

The drive benches ran on the same extracted driver through `signoff sim signoff/monlvs.toml BENCH --corner CORNER`, and on the schematic with `--schematic`:

| Bench | Corner | Figure | Extracted | Schematic |
|---|---|---|---|---|
| tx_drive | ss_hot | vod_drv_error_pct | 0.88 to 1.39 | 0.88 to 1.47 |
| tx_drive | ss_hot | vod_ratio_error_pct | -0.52 to -0.01 | -0.61 to -0.01 |
| tx_drive | ss_hot | vcm_drv_v | 0.212 to 0.220 | 0.212 to 0.220 |
| tx_drive | ss_hot | sink_drain_drv_mv | 47.8 to 56.2 | 47.8 to 56.3 |
| tx_loop at drv = 0 | ff_hot | phase_margin_deg | 83.2 | 83.4 |
| tx_loop at drv = 0 | ff_hot | loop_gain_db | 27.3 | 27.3 |

## Faults

Three patches plant a slip in the drawn driver:

- `tests/faults/replica_load_scale.patch` makes each side of the replica load one termination leg (rsil 10/33 um and rhigh 64/0.96 um) in the schematic and, through `REPLICA_RSIL_WIDTH` and `REPLICA_RHIGH_WIDTH`, in the layout script alike. LVS still matches, and tx_dc at tt on the drawn leaves reads a common mode of 0.305 V, beyond the 0.25 V of tx_vcm.
- `tests/faults/replica_finger_open.patch` leaves out the Via1 between the VDD line and the source stripe left of the first replica unit, so one finger of xrep_src_c and the main finger beside it have a floating source. It is built with `make layout`, and LVS fails with 19 PMOS in the layout against 17 in the schematic (parallel ones counted as one) and 36 nets against 35. DRC stays clean.
- `tests/faults/replica_drive_segment_missing.patch` leaves the replica's DRV1 segment (xrep_src_c and xrep_cas_c) out of the schematic and its two units out of the layout script. DRC and LVS pass with it applied, but the replica no longer copies the bridge's DRV1 units, and tx_dc at tt on the drawn leaves reads a common mode of 0.53 V and an amplitude of 147 mV at DRV 2. It is not listed as a fault in any configuration.

## Receiver

The four receiver leaves are drawn by `layout/slvs_rx_layout.py`, which imports the Leaf, Channel, Row and Mos helpers of the transmitter's script and has its own LEAVES table. `make layout` draws the leaves named in RX_LEAVES of the Makefile, and `make extracted` extracts and folds them with the transmitter's. The termination has no MOS, so fold_fingers.py copies its netlist unchanged (`--passive`). The other three are folded like the transmitter's leaves.

`signoff/slvs_rx.toml` lists the four leaves with their layouts and the transmitter's slvs_bias, which its rx_offset bench uses, and runs that bench on all of them for the locked row rx_offset_drawn. In `signoff/monlvs.toml` the four leaves have their layout and extracted keys, so every bench of the link simulates the drawn receiver.

![Drawn receiver leaves](slvs_rx_layout.png)

The picture shows, from the left, slvs_rx_term, slvs_loopback, slvs_rx_comp and slvs_rx_buffer. You render it from the built GDS with `layout/render_layout.py build/gds doc/slvs_rx_layout.png slvs_rx_term slvs_loopback slvs_rx_comp slvs_rx_buffer`, which `make datasheet` runs beside the transmitter's picture. Without leaf names the script draws the transmitter's picture.

| Leaf | Size (um) | Area (um2) | Devices |
|---|---|---|---|
| slvs_rx_term | 107.9 x 37.2 | 4015 | 2 rsil, 2 rhigh, 1 MIM |
| slvs_loopback | 48.9 x 33.5 | 1636.5 | 3 NMOS, 3 PMOS (70 fingers) |
| slvs_rx_comp | 50.1 x 47.5 | 2377.4 | 6 NMOS, 7 PMOS (73 fingers, 8 of them dummies) |
| slvs_rx_buffer | 7.3 x 17.5 | 128.1 | 1 NMOS, 1 PMOS |

The areas are signoff's CELL.area_um2 figures from `signoff run signoff/slvs_rx.toml`.

### Current sizing

Every wire in the path of the link current is sized for 2.5 mA against the process specification's limits for 11 years at 105 C, which are 1 mA/um for Metal1, 2 mA/um for Metal2 and Metal3 and 0.4 mA for each Via1 or Via2. The kit's PCells allow 0.11 mA for each contact width of an rsil terminal and 0.3 mA for rhigh.

| Place | Drawn | Limit |
|---|---|---|
| rsil terminal, contact bar 9.86 um | 29 contact widths | 3.2 mA |
| rsil terminal to Metal2 | 19 Via1 | 7.6 mA |
| RXP and RXN pins, joint plates | Metal2, 2.76 and 2.06 um wide | 5.5 and 4.1 mA |
| rhigh lower terminal strap | Metal1 and Metal2, 2.6 um wide, 128 Via1 | 5.2 mA, 51 mA |
| centre tap between the rhigh terminals | Metal1, 64 um wide | far above |
| loopback link tracks and trunks | Metal2 and Metal3, 1.5 um wide | 3 mA |
| loopback track to trunk | 3 x 3 Via2 | 3.6 mA |
| loopback stripe drop | 1 Via1 and 1 Via2, Metal3 0.29 um | 0.4 mA against 0.13 mA a stripe |

### slvs_rx_term

The two legs are mirror images about the centre tap, which runs along x through the middle of the leaf. Next to the centre line are the two rhigh sections (64/0.96 um, lying along x), with their inner terminals joined by one Metal1 plate that is the centre tap. The outer terminal of each rhigh is strapped along its full length in Metal1 and Metal2, and the strap comes down at the middle of the rhigh to the rsil section (10/33 um, lying along x) under it. The rsil's other end carries the pin, a Metal2 plate on the left edge (RXP at the bottom, RXN at the top). The 36 um MIM stands on the right, centred on the centre line, with its top plate brought up from the centre tap through a via stack. Two ptap1 strips above and below the centre tap are tied through Metal5 to the MIM's bottom plate (VSS).

### slvs_loopback

The gates are two rows in the transmitter's style, NMOS below and PMOS above, with P on the left and N on the right and the inverter between them. Each NMOS switch is one PCell of 32 fingers (10/0.13 um) with TXP or TXN on the 17 outer stripes and RXP or RXN on the 16 inner ones, and each PMOS switch is one PCell of two fingers (5/0.13 um) in the row above, beside the inverter's PMOS. TXP and TXN share one track in each channel, as do RXP and RXN, and the trunks of TXP and RXP on the left are the mirror images of those of TXN and RXN on the right, so the P and N routes are equal. LPBK has its trunk on the left and lpbk_b on the right. The ports are labelled on the trunks.

### slvs_rx_comp

The comparator is three rows in the transmitter's style. From the bottom:

1. The PMOS row on VDD. The tail and the ptail diode share one diffusion of 36 fingers (6/0.5 um), with the diode's drain stripe in the middle of the tail's sixteen and a dummy finger at each end, so the copy ratio of 16 is common-centroid. Beside it stand the quarter-unit bias copy (3/0.5 um) and the PMOS mirror, whose four fingers (5/0.2 um) run ABBA with pd, the diode's drain, on the two outer stripes and OUT in the middle. A dummy finger of the mirror's size stands on each side of the mirror.
2. The NMOS row. The bias diode and sink (4/2 um) share their source on one diffusion. The four mirror devices are two-finger units (6/0.3 um) in the order xload_p, xcopy_p, xload_n, xcopy_n, with a dummy finger at each end.
3. The input pair, one pmos PCell of 18 fingers (10/0.2 um) in an n-well of its own, whose ntap1 strip and track are on tail. Its two-finger units run ABBA ABBA around shared tail sources, A for xin_p (INP, da) and B for xin_n (INN, db), and the end fingers are dummies.

The loads and copies alternate, so a linear gradient along the row shifts the da and db mirror ratios by the same amount, and the two shifts cancel at OUT. The pair's dummies have gate, source and drain on tail, because a dummy on VDD in that well would forward-bias its junction to the well. LVS drops them like the VDD and VSS dummies, with 19 devices and ports and 12 nets on both sides.

The NMOS row and the pair stand against the right end of the leaf (`right=True` of Row), next to the trunks, which keeps the tracks of da, db, pd and OUT short. Every net that reaches two channels has a trunk on the right, pd and OUT nearest. In each channel a quiet bias track (PBIAS, ptail, bref or tail) separates pd, OUT, da and db, which swing against each other. INP, INN and PBIAS are labelled on their tracks. The inner nets keep their schematic names (tail, ptail, bref, da, db and pd) in build/folded/slvs_rx_comp.spice, so the benches probe v(xdut.xcomp.tail) and v(xdut.xcomp.ptail) as before.

Extraction finds 134 fF of wiring in the leaf (CELL.wiring_fF). The table gives each inner net's total, with the wire loads that the schematic carried before it was drawn:

| Net | Extracted (fF) | Former estimate (fF) |
|---|---|---|
| tail | 59.4 | 20 |
| ptail | 38.8 | 10 |
| da | 21.5 | 5 |
| db | 21.6 | 5 |
| pd | 10.3 | 5 |
| OUT | 7.6 | 5 |

About half of da's and db's is their coupling to tail between the pair's interleaved stripes (10.2 and 11.0 fF), which is part of the device.

### slvs_rx_buffer

One NMOS finger (4/0.13 um) in the lower row and one PMOS finger (4/0.13 um) above it, with IN and OUT on trunks on the right. Each row has 0.6 um of empty room on both sides of its device, so that the tap strip under it is long enough for a via well inside its Metal1.

### Schematic changes

The cparasitic wire loads of slvs_rx_term, slvs_loopback and slvs_rx_comp were removed when the leaves were drawn. slvs_rx_buffer had none. In every device ng equals the fingers drawn.

### Checks

| Check | Command | Result |
|---|---|---|
| DRC and LVS | `signoff run signoff/slvs_rx.toml --only drc,lvs` | 5 of 5 pass each |
| Whole configuration | `signoff run signoff/slvs_rx.toml` | SIGNOFF PASS, rx_offset_drawn at 21.7 mV (ff_hot, 0.15 V common mode) |
| Faults | `signoff run signoff/monlvs.toml --only faults` | 3 of 3 caught, term_rsil_narrow among them |

The benches below ran on the extracted leaves at tt through `signoff sim signoff/monlvs.toml BENCH --corner tt`, and on the schematics without wire loads with `--schematic`:

| Figure | Extracted | Schematic |
|---|---|---|
| rx_term term_ohm | 93.76 ohm | 93.76 ohm |
| rx_term rsil_share_pct | 51.1 | 51.1 |
| rx_cm ron_ohm | 4.81 ohm | 4.81 ohm |
| rx_cm loopback_off_cap_ff | 245.1 fF | 197.9 fF |

Extraction keeps the resistors' sizes exactly and extracts no wire resistance, so the termination and the on-resistance are unchanged. The off gates add 47 fF more to each receiver pin than on the schematic. Most of it is the 77 fF between the interleaved TXP and RXP stripes of each NMOS switch, which appears across the open switch.

The comparator's benches ran on the extracted leaves with `signoff sim signoff/monlvs.toml BENCH --corner CORNER` (the offset with `signoff/slvs_rx.toml` and `--at vcm=0.15`), and on the schematics without wire loads with `--schematic`.

| Figure | Corner | Extracted | Schematic |
|---|---|---|---|
| rx_tran rx_delay_ps, worst rising and worst falling | tt | 313.8, 330.2 ps | 312.7, 329.4 ps |
| rx_tran rx_delay_skew_ps | tt | -14.4 ps | -13.7 ps |
| rx_tran rx_comp_current_ua | tt | 457.9 uA | 457.4 uA |
| rx_tran rx_delay_ps, worst rising and worst falling | ss_hot | 379.2, 410.0 ps | 373.0, 402.0 ps |
| rx_tran rx_delay_skew_ps | ss_hot | -27.2 ps | -24.4 ps |
| rx_cm tail_margin_mv | ss_cold | 73.2 mV | 73.2 mV |
| rx_cm cm_errors | ss_cold | 0 | 0 |
| rx_offset offset_mv, mean plus three sigma of 50 samples, 0.15 V common mode | ff_hot | 21.7 mV | 17.7 mV |

The extracted devices carry pre_layout=0, under which the kit's model leaves out part of the overlap and fringe capacitance because extraction supplies it. That is why the drawn comparator with its wiring is within 8 ps of the bare schematic. The delays stay above the 300 ps of the stretch row rx_delay, as on the schematic.

The offset's samples draw their mismatch device by device in netlist order, and the extracted netlist holds its devices in another order with four dummies among them, so its 50 samples are not those of the schematic. Over 300 samples (`--samples 300`) at ff_hot and 0.15 V the extracted leaves give 20.5 mV with a sigma of 4.35 mV and the schematics 19.3 mV with a sigma of 4.04 mV.

### Fault

`tests/faults/term_rsil_narrow.patch` narrows both rsil sections to 5 um, in the schematic and through RSIL_WIDTH in the layout script, so the drawn leaf still passes DRC and LVS (checked with the patch applied). Its [[fault]] in signoff/monlvs.toml rebuilds the model, the layout and the extraction (`make model layout extracted`), then runs the swing check of benches/model.py, which takes the termination from a block run of the drawn leaf's extracted netlist (build/folded/slvs_rx_term.spice). The termination rises from 93.8 to 141.5 ohm at tt and the model link's settled level from 186 to 283 mV, so the check fails as intended.

## Failures met

### Tap placed on the device

In the first trial cell the ptap1 was placed with `db.DTrans(-2, 0)`. KLayout takes two integers there as a rotation code and a mirror flag, not as a shift, so the tap landed on the transistor and DRC reported pSD.e, pSD.g, Act.a, Act.b, Cnt.g1 and M1.b. Every placement now passes a `db.DVector`.

### Gate contacts read as contact bars

The first slvs_tx_driver failed CntB.a1 and CntB.b2 on one gate contact. Each edge of the contact was snapped to the 5 nm grid on its own, so a contact at an off-grid centre came out 0.155 or 0.165 um wide and was taken for a contact bar. Contacts and vias are now snapped at their centre and drawn at their exact size.

### Tap vias outside the tap's Metal1

slvs_bias failed V1.c and V1.c1 at both ends of its ptap strip. On a long ptap1 the PCell centres its contact array, so its Metal1 stops 0.22 um short of the Activ at the ends, and a via 0.3 um from the end stuck out of it. The tap vias now start 0.6 um inside the strip.

### Riser via beside a tap via

slvs_tx_driver failed V1.a and slvs_tx_predriver V1.b where a gate riser of the tap's own net (the replica switches' and the pass gate's gates on VDD) ended with a via on the tap track next to one of the tap's vias. Such a riser now ends on the tap's Metal1 without a via of its own.

### Extraction refused after a resize

After the OTA's tail and mirror were resized, `make extracted` stopped at slvs_cmfb_ota with "build/folded/slvs_cmfb_ota.spice is not an extraction of this cell". It then extracted through signoff/slvs_tx.toml, which names the folded file as the leaf's extracted netlist, and `signoff extract` compares that file with the schematic before it extracts. It stops just the same when the file is missing, so a clean clone and a fault's copy with a resized leaf could not build at all. `make extracted` now extracts through layout/extract.toml, which lists the leaves' layouts and schematics without an extracted key, and folds the result into build/folded.

### Tap too short under one finger

The first slvs_rx_buffer failed V1.c1 at the tap vias of both rows. A row of one 0.13 um finger gets a tap strip under 1.2 um long, so its one via sat at the end of the tap's Metal1, where the endcap rule applies. The buffer's rows now have 0.6 um of empty room on each side of the device (the Space element of the receiver's script).

### Delay lost on OUT and pd

The first slvs_rx_comp passed DRC and LVS with the NMOS row and the pair centred under the PMOS row and OUT, pd, da and db on neighbouring tracks. Its delays at tt were 339.4 and 346.6 ps, against 319.9 and 327.8 ps on the bare schematic. Removing the leaf's capacitors net by net from that netlist at tt showed where the time went: without those of pd and OUT (22.7 fF) the delays were 293.7 and 295.2 ps, without those of da and db (45.7 fF) 313.2 and 320.2 ps, and without those of tail and ptail (92.5 fF) 335.7 and 341.7 ps. OUT swings rail to rail on the mirror currents, so each fF there costs about 2 ps, and OUT and pd swing in opposite directions, so their coupling counts twice. The NMOS row and the pair now stand against the right end next to the trunks, and quiet bias tracks separate pd, OUT, da and db. OUT fell from 11.3 to 8.7 fF, pd from 15.0 to 11.7 fF, the coupling of OUT to pd from 3.6 to 1.3 fF and that of da to db from 5.8 to 1.6 fF, and the delays at tt from 339.4 and 346.6 to 321.5 and 327.3 ps.

### Receiver PCells placed at the origin

The first slvs_rx_term had both rsil sections and both rhigh sections at the origin, mirrored, whatever the leg. The mirrored leg's transformation was handed to `Leaf.place` as an integer rotation code, and `db.DTrans(4, db.DVector(1, 2))` gives `m0 0,0`, so the shift was lost. The receiver's script now passes the rotation as a DTrans with no shift, as the transmitter's does.

## Drawing the transition boost

These failures were met while drawing the boost bridge and its pulse path into the driver and predriver, which are not yet in the product (see the transmitter notes). Each gives its cause and fix.

### Select PMOS out of reach of their NMOS

The first driver with the boost put the PE select PMOS at the end of the cascode row, 20 um right of the select NMOS at the end of the bridge row, and the script found no room to link PE0. The cascode row had grown longer than the bridge row with its breaks between runs. A gap in the bridge row now puts the select and decode NMOS under the select and decode PMOS. The PE select PMOS are two one-finger devices whose gates meet the line of their net over the row, as DRV0 and DRV1 do, instead of rising over it.

### Dump switches under the low line

With the dump switches between the lower switch of TXN and the degeneration switches, the 2 um low line, which runs from the lower switch of TXP to the degeneration switches, crossed them at the height of dump_mid, and the script's spacing check stopped. The dump switches now stand right of the degeneration switches.

### Line stretched over a line of another net

A link of dump1 stretched its line over the degeneration switches into the deg1 line 0.1 um lower, because the script kept a stretch clear only of the nets that share the line's exact height. A stretch is now refused where its new length comes within the spacing rule of any other line.

### Mid lines exactly 0.22 um apart

At a pitch of 0.52 um the ten mid lines stood 0.22 um apart, exactly the spacing that the stretch check asks for, and rounding made it refuse the link of rep_b. The pitch is now 0.53 um.

### Replica's links out of reach

With the replica load under the dump switches, the lines of rep_n and rep_low in the sink row stood 10 to 20 um from those in the bridge row, beyond the 2 um that a link may stand outside both. The replica's switches now stand over the middle of the load, and the replica's dump rppd are stacked with their rep_dump terminals on the left, under the replica's dump switches.

### Predriver links with no room

The first packed predriver had its devices 0.6 um apart, and the links of PE0 and PE1 through the pulse path's PMOS row found no free column within 2 um of their gates. The rows now leave 1 um between devices, room for one link between the drops of their end stripes, and a link in the predriver may stand up to 8 um outside its lines and tracks (`reach` of PackedLeaf). tap_b, which then ran from the chain rows to the pulse rows, found no column that was free in both rows at once, so it got a track of its own in the channel between them (`~tap_b`, now `~tap`).

### Metal3 merged past 0.39 um

The first packed predriver failed M3.e at three places where a link of 0.29 um half overlapped a drop of its own net. The two merged into a polygon over 0.39 um wide, which needs 0.24 um to the next net's drop where the script had left 0.21 um. A link now lies exactly on a shape of its own net or at least 0.25 um from it.

### Boost late behind the main edge

The first drawn pulse path read pe_lag_ps of 182 to 217 ps at tt, against 68 to 90 ps on the schematic. tap_b, from the 0.6 um first tap in the chain rows to the second tap in the pulse rows, had 13.6 fF of wiring, and tap and tap3 ran side by side with 7.2 fF between them. The second tap now stands next to the first in the chain rows, and the static PE0, PE1 and pe_off tracks separate tap from tap3, which gives 5.2 fF on tap_b, 2.9 fF between tap and tap3 and a lag of 125 to 158 ps. Two other arrangements gave 137 to 176 ps: the timers outside the NANDs, and the taps left of the input inverter with room beside them for links.
