* SLVS channel model
.subckt channel NEAR_P NEAR_N FAR_P FAR_N VSS
xlinep NEAR_P FAR_P VSS channel_line
xlinen NEAR_N FAR_N VSS channel_line
.ends

.subckt channel_line NEAR FAR VSS

* near end pad, ESD, bond wire and package
cpad_near NEAR VSS 0.5p
lbond_near NEAR bond_near 1.5n
rbond_near bond_near pkg_near 0.2
cpkg_near pkg_near VSS 0.3p

* 15 cm trace of 50 ohm and 1 ns, in ten sections
x1 pkg_near t1 VSS channel_section
x2 t1 t2 VSS channel_section
x3 t2 t3 VSS channel_section
x4 t3 t4 VSS channel_section
x5 t4 t5 VSS channel_section
x6 t5 t6 VSS channel_section
x7 t6 t7 VSS channel_section
x8 t7 t8 VSS channel_section
x9 t8 t9 VSS channel_section
x10 t9 pkg_far VSS channel_section

* far end package, bond wire, pad and ESD
cpkg_far pkg_far VSS 0.3p
rbond_far pkg_far bond_far 0.2
lbond_far bond_far FAR 1.5n
cpad_far FAR VSS 0.5p
.ends

.subckt channel_section A B VSS
l1 A mid 5n
r1 mid B 0.3
c1 B VSS 2p
.ends
