// SLVS transmitter model

`include "disciplines.vams"

module slvs_tx(vdd, vss, txd, drv0, drv1, txp, txn);
    inout vdd, vss, txd, drv0, drv1, txp, txn;
    electrical vdd, vss, txd, drv0, drv1, txp, txn;
    electrical steer, drive;

    // bridge current at each DRV setting, and the common mode
    (*type="instance"*) parameter real current0 = 1.0e-3 from (0:inf);
    (*type="instance"*) parameter real current1 = 1.5e-3 from (0:inf);
    (*type="instance"*) parameter real current2 = 2.0e-3 from (0:inf);
    (*type="instance"*) parameter real current3 = 2.5e-3 from (0:inf);
    (*type="instance"*) parameter real vcm = 0.2 from (0:inf);
    (*type="instance"*) parameter real rcm = 25.0 from (0:inf);

    // edges and pins
    (*type="instance"*) parameter real vsmooth = 0.05 from (0:inf);
    (*type="instance"*) parameter real tau_edge = 50e-12 from (0:inf);
    (*type="instance"*) parameter real cout = 0.3e-12 from [0:inf);

    real level, bit0, bit1, current, vavg;

    analog begin
        // steer the bridge from TXD about half the supply
        level = tanh((V(txd, vss) - V(vdd, vss) / 2) / vsmooth);

        // select the bridge current by DRV[1:0], read the same way
        bit0 = (1 + tanh((V(drv0, vss) - V(vdd, vss) / 2) / vsmooth)) / 2;
        bit1 = (1 + tanh((V(drv1, vss) - V(vdd, vss) / 2) / vsmooth)) / 2;
        current = (1 - bit1) * ((1 - bit0) * current0 + bit0 * current1)
                  + bit1 * ((1 - bit0) * current2 + bit0 * current3);

        // two equal poles shape the bridge edge
        I(steer, vss) <+ V(steer, vss) - level;
        I(steer, vss) <+ tau_edge * ddt(V(steer, vss));
        I(drive, vss) <+ V(drive, vss) - V(steer, vss);
        I(drive, vss) <+ tau_edge * ddt(V(drive, vss));

        // differential current out of TXP and back into TXN
        I(txn, txp) <+ current * V(drive, vss);

        // common mode held through the sink, with no differential load
        vavg = (V(txp, vss) + V(txn, vss)) / 2;
        I(txp, vss) <+ (vavg - vcm) / (2 * rcm);
        I(txn, vss) <+ (vavg - vcm) / (2 * rcm);

        // output capacitance of each pin
        I(txp, vss) <+ cout * ddt(V(txp, vss));
        I(txn, vss) <+ cout * ddt(V(txn, vss));
    end
endmodule
