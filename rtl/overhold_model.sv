// ==========================================================================
// overhold_model.sv        Real-number model of the track-and-hold
// ==========================================================================

`timescale 1ns/1ps

module overhold_model (
  input  real  vinp,
  input  real  vinn,
  output real  voutp,
  output real  voutn,
  input  real  vcm,
  input  real  ibias,
  input  logic clk,
  input  logic rst_n,
  input  logic fast,
  output logic ready,
  input  real  vdd,
  input  real  vss
);

  localparam real PI = 3.141592653589793;

  // ---- Parameters, per range ---------------------------------------------
  // Index 1 is the fast range, 0 the slow one. The defaults are the tt
  // figures of the model bench; a run sets its own with plusargs, for
  // example +fast_slew_v_per_us=160 or +slow_offset_mv=0.4.

  real unity_mhz     [0:1];  // fitted loop gain wu/s, as a frequency
  real pole2_mhz     [0:1];  // first non-dominant pole
  real pole3_mhz     [0:1];  // second non-dominant pole
  real slew_v_per_us [0:1];  // differential output slew rate
  real jump          [0:1];  // output step at the flip edge, share of the held value
  real gain_error    [0:1];  // static gain error of the loop
  real flip_delay_ns [0:1];  // clk falling to flip closing
  real share_ns      [0:1];  // flip closing to the end of the charge sharing
  real offset_mv     [0:1];  // held offset at 31.5 codes, at the hold input
  real trim_step_mv  [0:1];  // one code at the hold input
  real half_ratio    [0:1];  // half element's shift in code steps
  real comparator_mv;        // comparator offset at the hold input

  initial begin
    unity_mhz     = '{11.0,  44.0};
    pole2_mhz     = '{60.0,  170.0};
    pole3_mhz     = '{200.0, 500.0};
    slew_v_per_us = '{45.0,  170.0};
    jump          = '{0.17,  0.17};
    gain_error    = '{-0.0005, -0.0001};
    flip_delay_ns = '{2.5,   2.5};
    share_ns      = '{0.4,   0.4};
    offset_mv     = '{0.0,   0.0};
    trim_step_mv  = '{0.6,   0.6};
    half_ratio    = '{-0.5,  -0.5};
    comparator_mv = 0.0;
    read_plusargs("slow_", 0);
    read_plusargs("fast_", 1);
    void'($value$plusargs("comparator_mv=%f", comparator_mv));
  end

  task automatic read_plusargs(input string prefix, input int r);
    real value;
    if ($value$plusargs({prefix, "unity_mhz=%f"}, value))     unity_mhz[r]     = value;
    if ($value$plusargs({prefix, "pole2_mhz=%f"}, value))     pole2_mhz[r]     = value;
    if ($value$plusargs({prefix, "pole3_mhz=%f"}, value))     pole3_mhz[r]     = value;
    if ($value$plusargs({prefix, "slew_v_per_us=%f"}, value)) slew_v_per_us[r] = value;
    if ($value$plusargs({prefix, "jump=%f"}, value))          jump[r]          = value;
    if ($value$plusargs({prefix, "gain_error=%f"}, value))    gain_error[r]    = value;
    if ($value$plusargs({prefix, "flip_delay_ns=%f"}, value)) flip_delay_ns[r] = value;
    if ($value$plusargs({prefix, "share_ns=%f"}, value))      share_ns[r]      = value;
    if ($value$plusargs({prefix, "offset_mv=%f"}, value))     offset_mv[r]     = value;
    if ($value$plusargs({prefix, "trim_step_mv=%f"}, value))  trim_step_mv[r]  = value;
    if ($value$plusargs({prefix, "half_ratio=%f"}, value))    half_ratio[r]    = value;
  endtask

  // ---- Trim logic ----------------------------------------------------------

  logic [5:0] code;
  logic       half;
  logic       trim;
  logic       zero;
  logic       strobe;
  logic       sign;

  trim_sar logic_core (
    .clk    (clk),
    .rst_n  (rst_n),
    .sign   (sign),
    .code   (code),
    .half   (half),
    .trim   (trim),
    .zero   (zero),
    .strobe (strobe),
    .ready  (ready)
  );

  int  range;
  bit  powered;

  always_comb range = (fast === 1'b1) ? 1 : 0;
  always_comb powered = (vdd - vss > 1.5) && (ibias > 5.0e-6);

  // Held offset at the present code, in volts. Code 32 with the half
  // element on is 31.5 codes, the middle of the offset-binary range.
  function automatic real offset_at(input logic [5:0] trial, input logic half_on);
    real codes;
    codes = trial + (half_on ? half_ratio[range] : 0.0);
    return 1.0e-3 * (offset_mv[range] + (codes - 31.5) * trim_step_mv[range]);
  endfunction

  // ---- Comparator ------------------------------------------------------------
  // In trim the OTA runs open loop with both top plates at VCM, so its
  // output runs toward the sign of the offset at the trial code. sign set
  // clears the trial bit.

  always @(posedge strobe)
    sign <= (offset_at(code, half) + 1.0e-3 * comparator_mv > 0.0);

  // ---- Hold phase --------------------------------------------------------------
  // dy/dt = S tanh(wu e2 / S), where e2 is the error r - y through the two
  // non-dominant poles. The input stage's tanh hands slewing over to linear
  // settling with a continuous slope, and its small-signal loop gain is
  // wu/s/((1 + s/w2)(1 + s/w3)), the fit of the loop bench's loop gain.

  real target;               // held value: input, gain error and offset
  real y;                    // differential output
  real e1;
  real e2;
  bit  holding;
  bit  stepping;
  bit  settled;
  real step_ns;

  always @(negedge clk) begin
    if (powered && !trim) begin
      target  = (vinp - vinn) * (1.0 + gain_error[range]) + offset_at(code, half);
      #(flip_delay_ns[range]);
      if (!clk && !trim) begin
        holding = 1;
        #(share_ns[range]);
      end
      if (holding) begin
        y        = jump[range] * target;
        e1       = 0.0;
        e2       = 0.0;
        settled  = 0;
        stepping = 1;
      end
    end
  end

  // Track and trim: the zero switch shorts the outputs.
  always @(posedge clk or posedge trim) begin
    holding  = 0;
    stepping = 0;
    y        = 0.0;
  end

  task automatic slope(input real r, input real yy, input real x1, input real x2,
                       output real dy, output real dx1, output real dx2);
    real wu, w2, w3, s;
    wu  = 2.0 * PI * unity_mhz[range] * 1.0e-3;   // rad/ns
    w2  = 2.0 * PI * pole2_mhz[range] * 1.0e-3;
    w3  = 2.0 * PI * pole3_mhz[range] * 1.0e-3;
    s   = slew_v_per_us[range] * 1.0e-3;          // V/ns
    dx1 = w2 * (r - yy - x1);
    dx2 = w3 * (x1 - x2);
    dy  = s * tanh(wu * x2 / s);
  endtask

  function automatic real tanh(input real x);
    real e;
    if (x > 20.0)  return 1.0;
    if (x < -20.0) return -1.0;
    e = $exp(2.0 * x);
    return (e - 1.0) / (e + 1.0);
  endfunction

  // Classical fourth-order Runge-Kutta, a tenth of the fastest time
  // constant a step. Once output and pole states sit within 1 uV of the
  // held value the output is set to it and stepping stops until the next
  // hold, which keeps long holds cheap.
  always begin
    real k1y, k1a, k1b, k2y, k2a, k2b, k3y, k3a, k3b, k4y, k4a, k4b, h, fastest;

    wait (stepping && !settled);
    fastest = unity_mhz[range];
    if (pole2_mhz[range] > fastest) fastest = pole2_mhz[range];
    if (pole3_mhz[range] > fastest) fastest = pole3_mhz[range];
    step_ns = 0.1 / (2.0 * PI * fastest * 1.0e-3);
    if (step_ns > 0.05) step_ns = 0.05;

    while (stepping && !settled) begin
      h = step_ns;
      slope(target, y, e1, e2, k1y, k1a, k1b);
      slope(target, y + 0.5*h*k1y, e1 + 0.5*h*k1a, e2 + 0.5*h*k1b, k2y, k2a, k2b);
      slope(target, y + 0.5*h*k2y, e1 + 0.5*h*k2a, e2 + 0.5*h*k2b, k3y, k3a, k3b);
      slope(target, y + h*k3y, e1 + h*k3a, e2 + h*k3b, k4y, k4a, k4b);
      #(h);
      if (!stepping) break;
      y  = y  + h * (k1y + 2.0*k2y + 2.0*k3y + k4y) / 6.0;
      e1 = e1 + h * (k1a + 2.0*k2a + 2.0*k3a + k4a) / 6.0;
      e2 = e2 + h * (k1b + 2.0*k2b + 2.0*k3b + k4b) / 6.0;
      if ((target - y < 1.0e-6) && (y - target < 1.0e-6) &&
          (e1 < 1.0e-6) && (e1 > -1.0e-6) && (e2 < 1.0e-6) && (e2 > -1.0e-6)) begin
        y       = target;
        settled = 1;
      end
    end

    if (!stepping) settled = 0;
    else wait (!stepping);
  end

  // ---- Outputs -------------------------------------------------------------------

  always @(y or vcm or vss or powered) begin
    if (powered) begin
      voutp = vcm + 0.5 * y;
      voutn = vcm - 0.5 * y;
    end else begin
      voutp = vss;
      voutn = vss;
    end
  end

endmodule
