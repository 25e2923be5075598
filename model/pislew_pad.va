// Pislew pad model: the pre-driver as a chain of lags, each side of the output stage
// as a current that the enabled legs set, shaped by the stage's output characteristic.
// Continuous time only, so that OpenVAF compiles it as written.

`include "constants.vams"
`include "disciplines.vams"

module pislew_pad(pad, data, enp0, enp1, enp2, enp3, enn0, enn1, enn2, enn3, vdd, vddio, vss);
  inout pad, vddio, vss;
  input data, enp0, enp1, enp2, enp3, enn0, enn1, enn2, enn3, vdd;
  electrical pad, data, enp0, enp1, enp2, enp3, enn0, enn1, enn2, enn3, vdd, vddio, vss;
  electrical lag1, lag2, lag3, lag4, lag5, lag6, lag7, lag8;

  // pre-driver: six lags of tau_delay, then two of tau_edge
  parameter real tau_delay = 50p from (0:inf);
  parameter real tau_edge = 100p from (0:inf);

  // drive currents: base leg and one unit of the binary legs
  parameter real ip_base = 6m from (0:inf);
  parameter real ip_unit = 0.5m from [0:inf);
  parameter real in_base = 6m from (0:inf);
  parameter real in_unit = 0.5m from [0:inf);

  // output characteristic: triode knee and output conductance
  parameter real vk_p = 0.5 from (0:inf);
  parameter real vk_n = 0.5 from (0:inf);
  parameter real lam_p = 0.05 from [0:inf);
  parameter real lam_n = 0.05 from [0:inf);

  // logic thresholds are smoothed over this width
  parameter real vsmooth = 0.02 from (0:inf);
  parameter real gleak = 1n from [0:inf);

  real half, d, drive, units_p, units_n, i_up, i_down, vp, vn;

  analog begin
    half = 0.5 * V(vdd, vss);
    d = 0.5 * (1 + tanh((V(data, vss) - half) / vsmooth));

    // lag nodes carry the drive as a fraction, 0 to 1
    I(lag1) <+ V(lag1) - d + ddt(tau_delay * V(lag1));
    I(lag2) <+ V(lag2) - V(lag1) + ddt(tau_delay * V(lag2));
    I(lag3) <+ V(lag3) - V(lag2) + ddt(tau_delay * V(lag3));
    I(lag4) <+ V(lag4) - V(lag3) + ddt(tau_delay * V(lag4));
    I(lag5) <+ V(lag5) - V(lag4) + ddt(tau_delay * V(lag5));
    I(lag6) <+ V(lag6) - V(lag5) + ddt(tau_delay * V(lag6));
    I(lag7) <+ V(lag7) - V(lag6) + ddt(tau_edge * V(lag7));
    I(lag8) <+ V(lag8) - V(lag7) + ddt(tau_edge * V(lag8));
    drive = V(lag8);

    // enabled units of each side
    units_p = 0.5 * (1 + tanh((V(enp0, vss) - half) / vsmooth))
            + 1.0 * (1 + tanh((V(enp1, vss) - half) / vsmooth))
            + 2.0 * (1 + tanh((V(enp2, vss) - half) / vsmooth))
            + 4.0 * (1 + tanh((V(enp3, vss) - half) / vsmooth));
    units_n = 0.5 * (1 + tanh((V(enn0, vss) - half) / vsmooth))
            + 1.0 * (1 + tanh((V(enn1, vss) - half) / vsmooth))
            + 2.0 * (1 + tanh((V(enn2, vss) - half) / vsmooth))
            + 4.0 * (1 + tanh((V(enn3, vss) - half) / vsmooth));
    i_up = ip_base + ip_unit * units_p;
    i_down = in_base + in_unit * units_n;

    // pull-up from VDDIO while DATA is high, pull-down to VSS while it is low
    vp = V(vddio, pad);
    vn = V(pad, vss);
    I(vddio, pad) <+ drive * i_up * tanh(vp / vk_p) * (1 + lam_p * vp);
    I(pad, vss) <+ (1 - drive) * i_down * tanh(vn / vk_n) * (1 + lam_n * vn);
    I(pad, vss) <+ gleak * vn;
  end
endmodule
