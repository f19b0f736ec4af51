`include "constants.vams"
`include "disciplines.vams"

module igf_opamp(vdd, vss, nbias, pbias, inp, inn, out);
    inout vdd, vss, nbias, pbias, inp, inn, out;
    electrical vdd, vss, nbias, pbias, inp, inn, out;
    electrical x, y, w;

    // unity-gain frequency of the open loop with no load, at nine common modes evenly
    // spaced from margin to vdd-margin (model bench, open loop at each point)
    parameter real ft0 = 80e6 from (0:inf);
    parameter real ft1 = 80e6 from (0:inf);
    parameter real ft2 = 80e6 from (0:inf);
    parameter real ft3 = 80e6 from (0:inf);
    parameter real ft4 = 80e6 from (0:inf);
    parameter real ft5 = 80e6 from (0:inf);
    parameter real ft6 = 80e6 from (0:inf);
    parameter real ft7 = 80e6 from (0:inf);
    parameter real ft8 = 80e6 from (0:inf);
    parameter real margin = 0.2 from (0:inf);

    // dc gain, from the open-loop gain at 1 kHz, mid-supply
    parameter real a0 = 1e5 from (1:inf);

    // second pole, from the phase at the open loop's unity crossing, mid-supply
    parameter real fp2 = 500e6 from (0:inf);

    // open-loop output impedance, mid-supply: its real part at 5 MHz, and its
    // inductive part at the unity crossing
    parameter real rout = 100 from (0:inf);
    parameter real lout = 0 from [0:inf);

    // capacitance at inp in the follower position, mid-supply, read at 1 MHz
    parameter real cin = 0 from [0:inf);

    // follower's distance from each rail with 10 kohm to vdd/2, input driven to that rail
    parameter real head_high = 0.1 from (0:inf);
    parameter real head_low = 0.1 from (0:inf);

    // shape of the limit, fixed
    parameter real knee = 0.02 from (0:inf);

    // follower's rate from 20% to 80% of a 1 V step about mid-supply, up and down
    parameter real slew_rate = 50e6 from (0:inf);

    // supply current of one opamp, mid-supply
    parameter real iq = 0.8e-3 from [0:inf);

    // fixed: the integrator's capacitance only scales gm
    parameter real cc = 1e-12 from (0:inf);

    real vsup, vcm, pos, ft, gm, vlin, vhigh, vlow, vx, vy, vo;

    analog function real softplus;
        input v, k;
        real v, k;
        begin
            if (v > 0)
                softplus = v + k * ln(1 + exp(-v / k));
            else
                softplus = k * ln(1 + exp(v / k));
        end
    endfunction

    analog begin
        vsup = V(vdd, vss);
        vcm = (V(inp, vss) + V(inn, vss)) / 2;

        // ft over common mode, linear between the table's points
        pos = 8 * (vcm - margin) / (vsup - 2 * margin);
        pos = min(max(pos, 0), 8);
        if (pos < 1)
            ft = ft0 + (ft1 - ft0) * pos;
        else if (pos < 2)
            ft = ft1 + (ft2 - ft1) * (pos - 1);
        else if (pos < 3)
            ft = ft2 + (ft3 - ft2) * (pos - 2);
        else if (pos < 4)
            ft = ft3 + (ft4 - ft3) * (pos - 3);
        else if (pos < 5)
            ft = ft4 + (ft5 - ft4) * (pos - 4);
        else if (pos < 6)
            ft = ft5 + (ft6 - ft5) * (pos - 5);
        else if (pos < 7)
            ft = ft6 + (ft7 - ft6) * (pos - 6);
        else
            ft = ft7 + (ft8 - ft7) * (pos - 7);

        // input stage: gm sets ft on cc, and its largest current sets the slew rate
        gm = `M_TWO_PI * ft * cc;
        vlin = slew_rate * cc / gm;
        vhigh = vsup - head_high;
        vlow = head_low;

        // dominant pole, the integrator held off the rails beyond the output's limit
        vx = V(x, vss);
        I(x, vss) <+ -gm * vlin * tanh(V(inp, inn) / vlin);
        I(x, vss) <+ gm / a0 * (vx - vsup / 2);
        I(x, vss) <+ cc * ddt(vx);
        I(x, vss) <+ 1e-3 * (limexp((vx - vhigh - 0.3) / 0.01) - limexp((vlow - 0.3 - vx) / 0.01));

        // second pole
        vy = V(y, vss);
        I(y, vss) <+ vy - vx + ddt(vy) / (`M_TWO_PI * fp2);

        // output headroom to each rail as a soft limit
        vo = vy - softplus(vy - vhigh, knee) + softplus(vlow - vy, knee);

        // load current returns through vss, and vdd carries the quiescent current alone
        V(w, vss) <+ vo;
        V(out, w) <+ rout * I(out, w) + lout * ddt(I(out, w));
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(vdd, vss) <+ iq;
    end
endmodule
