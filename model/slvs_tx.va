// SLVS transmitter model

`include "disciplines.vams"

module slvs_tx(vdd, vss, txd, txp, txn);
    inout vdd, vss, txd, txp, txn;
    electrical vdd, vss, txd, txp, txn;
    electrical steer, drive;

    // bridge current and common mode
    (*type="instance"*) parameter real current = 2.0e-3 from (0:inf);
    (*type="instance"*) parameter real vcm = 0.2 from (0:inf);
    (*type="instance"*) parameter real rcm = 25.0 from (0:inf);

    // edges and pins
    (*type="instance"*) parameter real vsmooth = 0.05 from (0:inf);
    (*type="instance"*) parameter real tau_edge = 50e-12 from (0:inf);
    (*type="instance"*) parameter real cout = 0.3e-12 from [0:inf);

    real level, vavg;

    analog begin
        // steer the bridge from TXD about half the supply
        level = tanh((V(txd, vss) - V(vdd, vss) / 2) / vsmooth);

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
