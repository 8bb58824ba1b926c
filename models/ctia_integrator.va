`include "disciplines.vams"

module ctia_integrator(in, out, rst, gsel, vdd, vss);
    inout in, out, rst, gsel, vdd, vss;
    electrical in, out, rst, gsel, vdd, vss;

    parameter real cf_low = 10f from (0:inf);
    parameter real cf_high = 110f from (0:inf);
    parameter real gain = 1e4 from (1:inf);
    parameter real reset_level = 0.45 from (0:inf);
    parameter real out_limit = 2.8 from (0:inf);
    parameter real pedestal_charge = 0 from [0:inf);
    parameter real reset_conductance = 1m from (0:inf);
    parameter real edge_width = 20m from (0:inf);
    parameter real knee = 10m from (0:inf);

    real threshold, closed, released, high, feedback, target, excess, clipped;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog begin
        threshold = V(vdd, vss) / 2;
        high = 1 / (1 + exp(-(V(gsel, vss) - threshold) / edge_width));
        feedback = cf_low + (cf_high - cf_low) * high;

        // the switch opens above mid-supply and MR's charge is released below it, so that the
        // charge lands on in after in and out have parted
        closed = 1 / (1 + exp(-(V(rst, vss) - 1.2 * threshold) / edge_width));
        released = 1 / (1 + exp((V(rst, vss) - 0.8 * threshold) / edge_width));

        I(in, out) <+ ddt(feedback * V(in, out)) + reset_conductance * closed * V(in, out);
        I(in, vss) <+ ddt(pedestal_charge * released);

        // output limits
        target = reset_level + gain * (reset_level - V(in, vss));
        excess = knee * softplus((target - out_limit) / knee);
        clipped = knee * softplus((target - excess) / knee);
        V(out, vss) <+ clipped;
    end
endmodule
