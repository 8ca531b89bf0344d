* DRV[1:0] tied by kit tie cells to the setting drive, the specification's 2 unless a row sets it
.if (drive == 0)
xdrv0_tie drv0 vdd_bench 0 sg13g2_tielo
xdrv1_tie drv1 vdd_bench 0 sg13g2_tielo
.elseif (drive == 1)
xdrv0_tie drv0 vdd_bench 0 sg13g2_tiehi
xdrv1_tie drv1 vdd_bench 0 sg13g2_tielo
.elseif (drive == 2)
xdrv0_tie drv0 vdd_bench 0 sg13g2_tielo
xdrv1_tie drv1 vdd_bench 0 sg13g2_tiehi
.else
xdrv0_tie drv0 vdd_bench 0 sg13g2_tiehi
xdrv1_tie drv1 vdd_bench 0 sg13g2_tiehi
.endif
