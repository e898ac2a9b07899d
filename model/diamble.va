// Diamble behavioural model

`include "constants.vams"
`include "disciplines.vams"

module diamble(rf, lo_p, lo_n, if_p, if_n, iref, en, vcc, gnd);
    inout rf, lo_p, lo_n, if_p, if_n, iref, en, vcc, gnd;
    electrical rf, lo_p, lo_n, if_p, if_n, iref, en, vcc, gnd;

    // branch currents, the quad's IF current, the differential IF voltage and the share of the bias that runs
    electrical cb, ce, ifd, run;

    // RF port
    parameter real vrf = 0.26 from (0:inf);        // DC level of the CB emitter node
    parameter real rin = 50 from (0:inf);          // input resistance at 2.4 GHz
    parameter real cin = 0 from [0:inf);           // input capacitance at 2.4 GHz

    // CB and CE branches, signed small-signal transconductance, compression voltage and delay
    parameter real gcb = -14m;
    parameter real vkcb = 0.2 from (0:inf);
    parameter real tcb = 0 from [0:inf);
    parameter real gce = 26m;
    parameter real vkce = 0.2 from (0:inf);
    parameter real tce = 0 from [0:inf);

    // LO termination and buffer
    parameter real rlo = 100 from (0:inf);         // differential, centre-tapped to vlo
    parameter real vlo = 1.77 from [0:inf);
    parameter real vbmax = 0.2 from (0:inf);       // limit of the LO at the quad bases, peak
    parameter real vlok = 0.1 from (0:inf);        // LO pin voltage where the buffer limits

    // quad: switching voltage and the signed share of each branch current that it commutates
    parameter real vsw = 0.05 from (0:inf);
    parameter real kp = 1;
    parameter real kn = 1;

    // loads and IF pole, differential
    parameter real rl = 534 from (0:inf);
    parameter real cl = 0.5p from [0:inf);

    // followers
    parameter real af = 0.9 from (0:inf);          // open-circuit gain
    parameter real rout = 30 from (0:inf);         // each side
    parameter real vif = 1.22;                     // output DC level

    // supply and reference
    parameter real idd = 6.85m from [0:inf);
    parameter real rref = 8k from (0:inf);

    // power-down: the off current, and the turn-on as one time constant
    parameter real ioff = 0 from [0:inf);
    parameter real ton = 0.2u from (0:inf);
    parameter real ven = 0.05 from (0:inf);        // width of the enable threshold at half the supply

    // internal nodes carry currents as volts across this resistance
    parameter real rscale = 1k from (0:inf);

    real v, vb, s, iq, on;

    analog begin
        // enable, settling with its time constant
        I(run, gnd) <+ V(run, gnd) - 0.5 * (1 + tanh((V(en, gnd) - 0.5 * V(vcc, gnd)) / ven))
                       + ton * ddt(V(run, gnd));
        on = V(run, gnd);

        // RF port
        v = V(rf, gnd) - vrf;
        I(rf, gnd) <+ v / rin + cin * ddt(V(rf, gnd));

        // branch currents, each compressing on its own and lagging by its delay
        // The bias scales both branches, so with en low no signal passes.
        I(cb, gnd) <+ V(cb, gnd) + tcb * ddt(V(cb, gnd)) - on * rscale * gcb * vkcb * tanh(v / vkcb);
        I(ce, gnd) <+ V(ce, gnd) + tce * ddt(V(ce, gnd)) - on * rscale * gce * vkce * tanh(v / vkce);

        // LO termination and the buffer's limited drive at the quad bases
        I(lo_p, gnd) <+ 2 * (V(lo_p, gnd) - vlo) / rlo;
        I(lo_n, gnd) <+ 2 * (V(lo_n, gnd) - vlo) / rlo;
        vb = vbmax * tanh(V(lo_p, lo_n) / vlok);

        // commutation of the differential current by the quad
        s = tanh(vb / vsw);
        iq = (kp * V(cb, gnd) - kn * V(ce, gnd)) / rscale * s;

        // loads with the IF pole
        // Steering iq between the collectors acts as a floating source of iq / 2 across them.
        I(ifd, gnd) <+ V(ifd, gnd) / rl + cl * ddt(V(ifd, gnd)) + iq / 2;

        // followers into the IF load
        I(if_p, gnd) <+ (V(if_p, gnd) - vif - 0.5 * af * V(ifd, gnd)) / rout;
        I(if_n, gnd) <+ (V(if_n, gnd) - vif + 0.5 * af * V(ifd, gnd)) / rout;

        // supply and reference
        I(vcc, gnd) <+ ioff + (idd - ioff) * on;
        I(iref, gnd) <+ V(iref, gnd) / rref;
    end
endmodule
