// SLVS receiver model

`include "disciplines.vams"

module slvs_rx(vdd, vss, rxp, rxn, rxd);
    inout vdd, vss, rxp, rxn, rxd;
    electrical vdd, vss, rxp, rxn, rxd;
    electrical ctap, stage, limit;

    // termination and input capacitance
    (*type="instance"*) parameter real rterm = 100.0 from (0:inf);
    (*type="instance"*) parameter real cctap = 2.0e-12 from (0:inf);
    (*type="instance"*) parameter real cin = 0.2e-12 from [0:inf);

    // comparator: DC trip point, input window, slew time and gain
    (*type="instance"*) parameter real offset = 0.0;
    (*type="instance"*) parameter real vlinear = 0.05 from (0:inf);
    (*type="instance"*) parameter real tau_stage = 300e-12 from (0:inf);
    (*type="instance"*) parameter real gain_stage = 100.0 from (1:inf);

    // buffer: trip point on the comparator's swing, gain, pole and output
    (*type="instance"*) parameter real trip = 0.0 from (-0.9:0.9);
    (*type="instance"*) parameter real gain = 5.0 from (0:inf);
    (*type="instance"*) parameter real tau_limit = 50e-12 from (0:inf);
    (*type="instance"*) parameter real rout = 400.0 from (0:inf);

    // The comparator's output is clamped softly at plus and minus one, so it
    // slews between fixed levels at a rate set by the input.
    localparam real wclamp = 0.02;

    real shift, drive, held;

    analog begin
        // termination, centre tap to VSS through its capacitor
        I(rxp, ctap) <+ V(rxp, ctap) / (rterm / 2);
        I(rxn, ctap) <+ V(rxn, ctap) / (rterm / 2);
        I(ctap, vss) <+ cctap * ddt(V(ctap, vss));
        I(rxp, vss) <+ cin * ddt(V(rxp, vss));
        I(rxn, vss) <+ cin * ddt(V(rxn, vss));

        // input shift that puts the DC trip point at offset
        shift = offset - vlinear * atanh(trip / gain_stage
                                         + exp((trip - 1) / wclamp) - exp((-trip - 1) / wclamp));

        // comparator, a saturating transconductance into a clamped node
        drive = tanh((V(rxp, rxn) - shift) / vlinear);
        held = limexp((V(stage, vss) - 1) / wclamp) - limexp((-V(stage, vss) - 1) / wclamp);
        I(stage, vss) <+ V(stage, vss) / gain_stage + held - drive;
        I(stage, vss) <+ tau_stage * ddt(V(stage, vss));

        // buffer, limiting about its trip point with one pole
        I(limit, vss) <+ V(limit, vss) - tanh(gain * (V(stage, vss) - trip));
        I(limit, vss) <+ tau_limit * ddt(V(limit, vss));

        // output to the CMOS levels through the output resistance
        I(rxd, vss) <+ (V(rxd, vss) - V(vdd, vss) * (1 + V(limit, vss)) / 2) / rout;
    end
endmodule
