// Behavioural lpf_ota

`include "constants.vams"
`include "disciplines.vams"

module lpf_ota_va(inp, inn, outp, outn, vcm, ibias, cmo, cmi, vdd, vss);
    inout inp, inn, outp, outn, vcm, ibias, cmo, cmi, vdd, vss;
    electrical inp, inn, outp, outn, vcm, ibias, cmo, cmi, vdd, vss;
    electrical drive;

    // transconductance, per wire current over differential input voltage
    parameter real gm = 200e-6 from (0:inf);
    // cubic compression: i = gm (v - c3 v^3), held flat beyond its peak
    parameter real c3 = 0 from [0:inf);
    // output conductance and capacitance of each wire
    parameter real go = 0 from [0:inf);
    parameter real co = 0 from [0:inf);
    // input capacitance of each wire, and the capacitance from each input to its own output
    parameter real ci = 0 from [0:inf);
    parameter real cf = 0 from [0:inf);
    // excess phase as a pole, and a lead as a zero
    parameter real tp = 0 from [0:inf);
    parameter real tz = 0 from [0:inf);
    // output noise current: white with factor nf, flicker as its density at 1 Hz in A^2/Hz
    parameter real nf = 1 from [0:inf);
    parameter real kf = 0 from [0:inf);
    // ideal common-mode loop, the load on ibias, the cmo output
    parameter real gcm = 1e-3 from (0:inf);
    parameter real rb = 10e3 from (0:inf);
    parameter real rcmo = 10e3 from (0:inf);

    real vid, vpeak, vin, shaped;

    analog begin
        // compressed input, flat beyond the cubic's peak so that large blockers stay bounded
        vid = V(inp, inn);
        if (c3 > 0) begin
            vpeak = 1.0 / sqrt(3.0 * c3);
            vin = min(max(vid, -vpeak), vpeak);
        end else begin
            vin = vid;
        end
        shaped = vin - c3 * vin * vin * vin;

        // excess phase on an internal node of unit conductance
        I(drive) <+ V(drive) - shaped - tz * ddt(shaped) + tp * ddt(V(drive));

        // differential output current, sourced into outp
        I(outp, vss) <+ -gm * V(drive);
        I(outn, vss) <+ gm * V(drive);

        // output conductance about vcm, and the common mode held at vcm
        I(outp, vcm) <+ go * V(outp, vcm);
        I(outn, vcm) <+ go * V(outn, vcm);
        I(outp, vss) <+ gcm * ((V(outp, vss) + V(outn, vss)) / 2 - V(vcm, vss));
        I(outn, vss) <+ gcm * ((V(outp, vss) + V(outn, vss)) / 2 - V(vcm, vss));

        // capacitances
        I(inp, vss) <+ ci * ddt(V(inp, vss));
        I(inn, vss) <+ ci * ddt(V(inn, vss));
        I(outp, vss) <+ co * ddt(V(outp, vss));
        I(outn, vss) <+ co * ddt(V(outn, vss));
        I(inp, outp) <+ cf * ddt(V(inp, outp));
        I(inn, outn) <+ cf * ddt(V(inn, outn));

        // output noise current, one source across the outputs
        I(outp, outn) <+ white_noise(4 * `P_K * $temperature * nf * gm, "thermal");
        I(outp, outn) <+ flicker_noise(kf, 1, "flicker");

        // loads on the bias and common-mode pins
        I(ibias, vss) <+ V(ibias, vss) / rb;
        I(cmo, vcm) <+ V(cmo, vcm) / rcmo;
    end
endmodule
