`include "constants.vams"
`include "disciplines.vams"

module abaxo_lna(in, out);
    inout in, out;
    electrical in, out;
    electrical x, p1, p2;

    // gain from in to out at low frequency, negative because the amplifier inverts
    parameter real gain = -10.0;
    parameter real pole1 = 2.0e9 from (0:inf);
    parameter real pole2 = 6.0e9 from (0:inf);

    // third-order intercept as a peak voltage at in
    parameter real vip3 = 0.1 from (0:inf);

    parameter real rin = 50.0 from (0:inf);
    parameter real cin = 0.5e-12 from [0:inf);

    // white noise at in, densities per root hertz
    parameter real noise_voltage = 1.0e-9 from [0:inf);
    parameter real noise_current = 1.0e-12 from [0:inf);

    real drive;

    analog begin
        // input
        I(in) <+ V(in) / rin + cin * ddt(V(in));
        I(in) <+ white_noise(noise_current * noise_current, "input current");

        // noise voltage in series with the gain
        V(x) <+ V(in) + white_noise(noise_voltage * noise_voltage, "input voltage");

        // the cubic holds below vip3 / 2 at in, where its slope turns over
        drive = gain * (V(x) - 4.0 / (3.0 * vip3 * vip3) * pow(V(x), 3));

        // two poles, each a unit conductance against a capacitance
        I(p1) <+ V(p1) - drive + ddt(V(p1)) / (2 * `M_PI * pole1);
        I(p2) <+ V(p2) - V(p1) + ddt(V(p2)) / (2 * `M_PI * pole2);

        V(out) <+ V(p2);
    end
endmodule
