# Transmitter layout notes

The four transmitter leaves are drawn by one klayout.db script, `layout/slvs_tx_layout.py`, from the kit's PCells (nmos, pmos, rsil, rppd, cmim, ptap1, ntap1, via_stack) and straight rectangles at computed coordinates. You build them with `make layout`, which writes `build/gds/<leaf>.gds` with one top cell named as the leaf. `signoff/slvs_tx.toml` lists the four leaves with those layouts and their schematics in `ip/`, and runs the tx_dc bench for the row tx_vod_drawn.

![Drawn transmitter leaves](slvs_tx_layout.png)

The picture shows, from the left, slvs_tx_driver, slvs_cmfb_ota, slvs_bias and slvs_tx_predriver. It is rendered from the built GDS by `layout/render_layout.py build/gds doc/slvs_tx_layout.png`.

## Floorplan

Every leaf is a stack of horizontal rows, with a routing channel under each row:

- A transistor row holds PCells side by side with their fingers vertical. An NMOS row has a ptap1 strip 1 um high under its whole length, and a PMOS row an ntap1 strip with one NWell and one pSD over the row.
- A gate bar of poly, contacted to Metal1, joins the gates of one net above the fingers. A Metal1 riser takes it up to the channel above.
- Each source and drain stripe drops on Metal3 to the channel below, where it lands on a horizontal Metal2 track of its net. The tap strip carries its own supply track.
- A net that reaches more than one channel, and every port but TXP and TXN, has a vertical Metal3 trunk on the right of the leaf. VDD and VSS trunks are 1.2 um wide and the others 0.6 um.
- Resistors lie along x in a row of their own, and MIM capacitors sit in the top row with both plates brought down to Metal3 under the capacitor.

Port labels are text on the metal's own layer with datatype 25, on the port's trunk (Metal3, 30/25) or on its track (Metal2, 10/25).

| Leaf | Size (um) | Area (um2) | Devices | Fingers drawn | Dummy fingers |
|---|---|---|---|---|---|
| slvs_tx_driver | 167.9 x 59.5 | 9993 | 12 MOS, 2 rsil | 429 | 10 |
| slvs_cmfb_ota | 100.9 x 101.8 | 10264 | 5 MOS, 1 MIM | 41 | 6 |
| slvs_bias | 161.0 x 123.8 | 19933 | 8 MOS, 2 rppd, 3 MIM | 31 | 12 |
| slvs_tx_predriver | 34.4 x 41.5 | 1427 | 18 MOS | 20 | 0 |

The areas are signoff's CELL.area_um2 figures from `signoff run signoff/slvs_tx.toml --only drc,lvs`. In slvs_bias the three MIMs take 7,500 um2 and set the width. In slvs_cmfb_ota the 7.8 pF MIM takes 5,200 um2 and sets the height. It grew from 45 to 72 um on a side when the common-mode loop was mended, and the leaf from 7809 to 10264 um2 (see the transmitter design notes).

### slvs_tx_driver

From the bottom, the rows are:

1. The sink, one nmos PCell of 178 fingers (5/0.3 um each) on one diffusion. Eight drain stripes in the middle belong to the replica sink (16 fingers), the other 80 to the main sink (160 fingers), and the end fingers are dummies.
2. The H-bridge on 5 um fingers. The two upper switches share one diffusion with the top node on every other stripe, TXP on the left half and TXN on the right half. The lower switches stand outside them, mirrored, so TXP and TXN run as mirror images on one shared track. The replica's switches stand at the two ends of the row.
3. The cascodes, 46 two-finger units at a pitch of 2.7 um.
4. The bridge source, 46 two-finger units at the same pitch, each under its cascode.
5. The replica load, two rsil bars end to end with VCMS between them. Their length comes from `REPLICA_LOAD_LENGTH` in the script.

In rows 3 and 4 the replica's four units sit at positions 6, 17, 28 and 39 of the 44 active units, so that their centroid is the row's centre, with a dummy unit at each end.

### slvs_cmfb_ota

The input pair is one pmos PCell of 32 fingers (4/2 um) with the sources shared. Its two-finger units run ABBA ABBA ABBA ABBA, where A is the VCMS side and B the VREF side, so both halves have the same centroid. A dummy unit stands at each end of the pair, and the tail (one 3/0.5 um finger) beside it. The NMOS mirror is one two-finger PCell of 6/4 um fingers (mirror, VSS, NGATE) with a dummy finger of the same size at each end, in the row below. The 7.8 pF MIM is on top.

### slvs_bias

The NMOS PCAS sink and its diode share one diffusion as two-finger units in ABBA order, with a dummy at each end. The PMOS unit copies (the IBIAS diode, the PCAS source and the VREF source) are the bridge's two-finger units at the same pitch and orientation, with the weak PCAS diode at the end of the row. Their cascodes stand above them, with a dummy unit where a copy has no cascode and at each end. The 100 kohm rppd is bent twice (three segments of 65.18 um), the 4 kohm rppd is straight, and the 6.2 pF, 1 pF and 4 pF MIMs stand side by side on top.

### slvs_tx_predriver

Two rows of single PCells, NMOS below and PMOS above, in signal order: the pass gate, the input inverter, the DP chain and the DN chain. Each inverter's PMOS stands over its NMOS.

## Dummies

A dummy has its gate, source and drain on its rail: a PMOS dummy entirely on VDD and an NMOS dummy entirely on VSS. Its gate bar is tied down to its outer stripe in Metal1. LVS drops such shorted devices, so the layout and schematic device counts agree: 24 devices and ports in slvs_tx_driver, 12 in slvs_cmfb_ota and 19 in slvs_bias, with the dummy fingers present in Magic's flat netlist and absent from the matched one.

## Schematic changes

The cparasitic wire loads of slvs_bias, slvs_tx_predriver and slvs_tx_driver were removed, because extraction gives the wiring capacitance and LVS would refuse them. Every w, l and ng is unchanged, and ng equals the fingers drawn.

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
| tt | 209.3 | 0.212 |
| ss_cold | 200.6 | 0.218 |
| ss_hot | 201.7 | 0.188 |
| ff_hot | 216.2 | 0.193 |

The schematic without wire loads gives 209.3 mV and 0.212 V at tt (`--schematic`).

## Faults

Two patches plant a slip in the drawn driver:

- `tests/faults/replica_load_scale.patch` shortens both replica rsil bars to 6.5 um (2 x 50 ohm) in the schematic and in the layout script alike. LVS still matches, and tx_dc at tt on the drawn leaves reads a common mode of 0.30 V, beyond the 0.25 V of tx_vcm.
- `tests/faults/replica_finger_open.patch` draws the first replica source unit without the drop from its left source stripe, so one finger of xrep_src has a floating source. It is built with `make layout`, and LVS fails with five PMOS in the layout against four in the schematic (parallel ones counted as one) and 19 nets against 18. DRC stays clean.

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
