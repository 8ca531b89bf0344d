* PE[1:0] tied by kit tie cells to the setting emphasis, off unless a row sets it
.if (emphasis == 0)
xpe0_tie pe0 vdd_bench 0 sg13g2_tielo
xpe1_tie pe1 vdd_bench 0 sg13g2_tielo
.elseif (emphasis == 1)
xpe0_tie pe0 vdd_bench 0 sg13g2_tiehi
xpe1_tie pe1 vdd_bench 0 sg13g2_tielo
.elseif (emphasis == 2)
xpe0_tie pe0 vdd_bench 0 sg13g2_tielo
xpe1_tie pe1 vdd_bench 0 sg13g2_tiehi
.else
xpe0_tie pe0 vdd_bench 0 sg13g2_tiehi
xpe1_tie pe1 vdd_bench 0 sg13g2_tiehi
.endif
