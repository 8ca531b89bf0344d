* SLVS long channel model
* The specified channel with each leg's trace replaced by a lossy 50 ohm line of 3 ns.
.subckt channel_long NEAR_P NEAR_N FAR_P FAR_N VSS
xlinep NEAR_P FAR_P VSS channel_long_line
xlinen NEAR_N FAR_N VSS channel_long_line
.ends

.subckt channel_long_line NEAR FAR VSS

* near end pad, ESD, bond wire and package
cpad_near NEAR VSS 0.5p
lbond_near NEAR bond_near 1.5n
rbond_near bond_near pkg_near 0.2
cpkg_near pkg_near VSS 0.3p

* lossy trace of 50 ohm and 3 ns, in thirty sections
x1 pkg_near t1 VSS channel_long_section
x2 t1 t2 VSS channel_long_section
x3 t2 t3 VSS channel_long_section
x4 t3 t4 VSS channel_long_section
x5 t4 t5 VSS channel_long_section
x6 t5 t6 VSS channel_long_section
x7 t6 t7 VSS channel_long_section
x8 t7 t8 VSS channel_long_section
x9 t8 t9 VSS channel_long_section
x10 t9 t10 VSS channel_long_section
x11 t10 t11 VSS channel_long_section
x12 t11 t12 VSS channel_long_section
x13 t12 t13 VSS channel_long_section
x14 t13 t14 VSS channel_long_section
x15 t14 t15 VSS channel_long_section
x16 t15 t16 VSS channel_long_section
x17 t16 t17 VSS channel_long_section
x18 t17 t18 VSS channel_long_section
x19 t18 t19 VSS channel_long_section
x20 t19 t20 VSS channel_long_section
x21 t20 t21 VSS channel_long_section
x22 t21 t22 VSS channel_long_section
x23 t22 t23 VSS channel_long_section
x24 t23 t24 VSS channel_long_section
x25 t24 t25 VSS channel_long_section
x26 t25 t26 VSS channel_long_section
x27 t26 t27 VSS channel_long_section
x28 t27 t28 VSS channel_long_section
x29 t28 t29 VSS channel_long_section
x30 t29 pkg_far VSS channel_long_section

* far end package, bond wire, pad and ESD
cpkg_far pkg_far VSS 0.3p
rbond_far pkg_far bond_far 0.2
lbond_far bond_far FAR 1.5n
cpad_far FAR VSS 0.5p
.ends

* A section's loss rises from 0.3 ohm at DC toward 4.3 ohm above the shelf's turn at 318 MHz
* (4 ohm and 2 nH), the skin and dielectric loss of a long trace in one step.
.subckt channel_long_section A B VSS
l1 A mid 5n
r1 mid shelf 0.3
rshelf shelf B 4
lshelf shelf B 2n
c1 B VSS 2p
.ends
