`include "constants.vams"
`include "disciplines.vams"

module igf_opamp(vdd, vss, nbias, pbias, inp, inn, out);
    inout vdd, vss, nbias, pbias, inp, inn, out;
    electrical vdd, vss, nbias, pbias, inp, inn, out;
    electrical x, y, w;

    // unity-gain frequency of the open loop with no load, at 17 common modes evenly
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
    parameter real ft9 = 80e6 from (0:inf);
    parameter real ft10 = 80e6 from (0:inf);
    parameter real ft11 = 80e6 from (0:inf);
    parameter real ft12 = 80e6 from (0:inf);
    parameter real ft13 = 80e6 from (0:inf);
    parameter real ft14 = 80e6 from (0:inf);
    parameter real ft15 = 80e6 from (0:inf);
    parameter real ft16 = 80e6 from (0:inf);
    parameter real margin = 0.2 from (0:inf);

    // dc gain, from the open-loop gain at 1 kHz, mid-supply
    parameter real a0 = 1e5 from (1:inf);

    // second pole, from the phase at the open loop's unity crossing, mid-supply
    parameter real fp2 = 500e6 from (0:inf);

    // open-loop output impedance, mid-supply: its real part at 5 MHz, and its
    // inductive part at the unity crossing
    parameter real rout = 100 from (0:inf);
    parameter real lout = 0 from [0:inf);

    // capacitance at inp in the follower position, read at 1 MHz, at the same points
    parameter real cin0 = 120e-15 from [0:inf);
    parameter real cin1 = 120e-15 from [0:inf);
    parameter real cin2 = 120e-15 from [0:inf);
    parameter real cin3 = 120e-15 from [0:inf);
    parameter real cin4 = 120e-15 from [0:inf);
    parameter real cin5 = 120e-15 from [0:inf);
    parameter real cin6 = 120e-15 from [0:inf);
    parameter real cin7 = 120e-15 from [0:inf);
    parameter real cin8 = 120e-15 from [0:inf);
    parameter real cin9 = 120e-15 from [0:inf);
    parameter real cin10 = 120e-15 from [0:inf);
    parameter real cin11 = 120e-15 from [0:inf);
    parameter real cin12 = 120e-15 from [0:inf);
    parameter real cin13 = 120e-15 from [0:inf);
    parameter real cin14 = 120e-15 from [0:inf);
    parameter real cin15 = 120e-15 from [0:inf);
    parameter real cin16 = 120e-15 from [0:inf);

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

    real vsup, vcm, vin, width, qin, pos, frac, ft, gm, vlin, vhigh, vlow, vx, vy, vo;
    integer index;

    analog function real between;
        input low, high, frac;
        real low, high, frac;
        between = low + (high - low) * frac;
    endfunction

    analog function real segment;
        input v, width, low, high;
        real v, width, low, high, u;
        begin
            u = min(max(v, 0), width);
            segment = low * u + (high - low) * u * u / (2 * width);
        end
    endfunction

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

        // ft over common mode, linear between the table's points and flat beyond them
        pos = min(max(16 * (vcm - margin) / (vsup - 2 * margin), 0), 16);
        index = min(floor(pos), 15);
        frac = pos - index;
        case (index)
            0: ft = between(ft0, ft1, frac);
            1: ft = between(ft1, ft2, frac);
            2: ft = between(ft2, ft3, frac);
            3: ft = between(ft3, ft4, frac);
            4: ft = between(ft4, ft5, frac);
            5: ft = between(ft5, ft6, frac);
            6: ft = between(ft6, ft7, frac);
            7: ft = between(ft7, ft8, frac);
            8: ft = between(ft8, ft9, frac);
            9: ft = between(ft9, ft10, frac);
            10: ft = between(ft10, ft11, frac);
            11: ft = between(ft11, ft12, frac);
            12: ft = between(ft12, ft13, frac);
            13: ft = between(ft13, ft14, frac);
            14: ft = between(ft14, ft15, frac);
            default: ft = between(ft15, ft16, frac);
        endcase

        // charge on inp, the integral of its capacitance table, flat beyond the table
        vin = V(inp, vss);
        width = (vsup - 2 * margin) / 16;
        qin = cin0 * min(vin - margin, 0) + cin16 * max(vin - vsup + margin, 0)
            + segment(vin - margin - 0 * width, width, cin0, cin1)
            + segment(vin - margin - 1 * width, width, cin1, cin2)
            + segment(vin - margin - 2 * width, width, cin2, cin3)
            + segment(vin - margin - 3 * width, width, cin3, cin4)
            + segment(vin - margin - 4 * width, width, cin4, cin5)
            + segment(vin - margin - 5 * width, width, cin5, cin6)
            + segment(vin - margin - 6 * width, width, cin6, cin7)
            + segment(vin - margin - 7 * width, width, cin7, cin8)
            + segment(vin - margin - 8 * width, width, cin8, cin9)
            + segment(vin - margin - 9 * width, width, cin9, cin10)
            + segment(vin - margin - 10 * width, width, cin10, cin11)
            + segment(vin - margin - 11 * width, width, cin11, cin12)
            + segment(vin - margin - 12 * width, width, cin12, cin13)
            + segment(vin - margin - 13 * width, width, cin13, cin14)
            + segment(vin - margin - 14 * width, width, cin14, cin15)
            + segment(vin - margin - 15 * width, width, cin15, cin16);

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
        I(inp, vss) <+ ddt(qin);
        I(vdd, vss) <+ iq;
    end
endmodule
