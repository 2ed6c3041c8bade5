// khub_gm behavioural transconductor

`include "constants.vams"
`include "disciplines.vams"

module khub_gm(inp, inn, outp, outn, vcm);
    inout inp, inn, outp, outn, vcm;
    electrical inp, inn, outp, outn, vcm;

    // fitted at one corner by the model bench
    parameter real gm0 = 140e-9 from (0:inf);          // small-signal Gm (S)
    parameter real alpha1 = 0;                         // 1/V
    parameter real alpha2 = 0;                         // 1/V^2
    parameter real gout = 1e-9 from [0:inf);           // each output to its common mode (S)
    parameter real cin = 0 from [0:inf);               // each input (F)
    parameter real cout = 0 from [0:inf);              // each output (F)
    parameter real tau = 0 from [0:inf);               // excess phase of Gm (s)
    parameter real sth = 0 from [0:inf);               // white noise of id (A^2/Hz)
    parameter real kf = 0 from [0:inf);                // flicker noise of id at 1 Hz (A^2/Hz)

    // The cubic follows the cell only up to vdfit, and it folds back beyond that
    // when alpha2 < 0. Past vdfit, vd bends over within vdknee, so an overload
    // saturates the output current as the cell does. Inside it, vd is exact.
    parameter real vdfit = 0.3 from (0:inf);           // (V)
    parameter real vdknee = 0.1 from (0:inf);          // (V)

    // the cell's own common-mode loop, as a conductance to vcm
    parameter real gcm = 1e-6 from (0:inf);            // (S)

    electrical lag;
    real vd, vdl, vlag, id, vocm;

    analog begin
        vd = V(inp, inn);
        if (vd > vdfit)
            vdl = vdfit + vdknee * tanh((vd - vdfit) / vdknee);
        else if (vd < -vdfit)
            vdl = -vdfit + vdknee * tanh((vd + vdfit) / vdknee);
        else
            vdl = vd;
        vlag = (1 + alpha1 * vdl + alpha2 * vdl * vdl) * vdl;

        // The mirror nodes inside the cell add a pole near 15 kHz. Its phase lag at
        // the cutoff raises the filter's Q, so it is kept as a first-order lag, with
        // V(lag) in volts of vd to keep it well above the voltage tolerance.
        I(lag) <+ V(lag) - vlag + tau * ddt(V(lag));
        id = gm0 * V(lag);

        // differential current, out of outp and into outn
        I(outp) <+ -id;
        I(outn) <+ id;

        // output conductance and common-mode hold
        vocm = (V(outp) + V(outn)) / 2;
        I(outp) <+ gout * (V(outp) - vocm) + gcm * (vocm - V(vcm));
        I(outn) <+ gout * (V(outn) - vocm) + gcm * (vocm - V(vcm));

        // input and output capacitance
        I(inp) <+ ddt(cin * V(inp));
        I(inn) <+ ddt(cin * V(inn));
        I(outp) <+ ddt(cout * V(outp));
        I(outn) <+ ddt(cout * V(outn));

        // noise on the differential output current
        I(outp, outn) <+ white_noise(sth, "thermal");
        I(outp, outn) <+ flicker_noise(kf, 1, "flicker");
    end
endmodule
