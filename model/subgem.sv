`timescale 1ns / 1ps

// Real-valued nets and arithmetic have no gate-level mapping, so only the structure
// of this model (one clocked update a step) is synthesisable.
module subgem_model
  import subgem_params::*;
(
  input  logic clk,
  input  real  vin,
  output real  vout
);

  // both sides of every node, kept as half the difference and the common mode of the
  // excursions from the operating point: a floating capacitor loads only the first,
  // and the cells' square terms drive only the second
  real lf1_charge_p = 0.0, lf1_charge_n = 0.0;
  real lf2_d = 0.0, lf2_c = 0.0;
  real hf1_d = 0.0, hf1_c = 0.0;
  real hf2_d = 0.0, hf2_c = 0.0;
  real buffered = 0.0;
  real pin_last = 0.0;

  // inverter transconductor, current into its output node
  function automatic real transconductor(input real gm, input real g2, input real g3,
                                         input real gout, input real v, input real vo);
    return g3 * v * v * v + g2 * v * v - gm * v - gout * vo;
  endfunction

`define CELL(name, v, vo) transconductor(name``_GM, name``_G2, name``_G3, name``_GOUT, v, vo)

  // biquad_lf node 1 sits between an input capacitor and the cells, so its charge
  // moves only with the cells' current
  function automatic real lf_node1(input real charge, input real pin);
    return (charge + LF_C1 * pin) / (LF_C1 + LF_NODE1_C);
  endfunction

  task automatic slopes(input real pin, input real lf1_p, input real lf1_n,
                        input real l2d, input real l2c, input real h1d, input real h1c,
                        input real h2d, input real h2c, input real vo,
                        output real d_lf1_p, output real d_lf1_n,
                        output real d_l2d, output real d_l2c, output real d_h1d,
                        output real d_h1c, output real d_h2d, output real d_h2c,
                        output real d_vo);
    real v1p, v1n, v2p, v2n, w1p, w1n, w2p, w2n, ip, in;
    v1p = lf_node1(lf1_p, pin);
    v1n = lf_node1(lf1_n, -pin);
    v2p = l2c + l2d;
    v2n = l2c - l2d;
    w1p = h1c + h1d;
    w1n = h1c - h1d;
    w2p = h2c + h2d;
    w2n = h2c - h2d;

    // biquad_lf node 1
    d_lf1_p = `CELL(LF_GM2, v2n, v1p) + `CELL(LF_SELF1, v1p, v1p) + `CELL(LF_CROSS1, v1n, v1p);
    d_lf1_n = `CELL(LF_GM2, v2p, v1n) + `CELL(LF_SELF1, v1n, v1n) + `CELL(LF_CROSS1, v1p, v1n);

    // biquad_lf node 2
    ip = `CELL(LF_GM1, v1p, v2p) + `CELL(LF_SELF2, v2p, v2p) + `CELL(LF_CROSS2, v2n, v2p);
    in = `CELL(LF_GM1, v1n, v2n) + `CELL(LF_SELF2, v2n, v2n) + `CELL(LF_CROSS2, v2p, v2n);
    d_l2d = 0.5 * (ip - in) / LF_NODE2_C;
    d_l2c = 0.5 * (ip + in) / LF_NODE2_CM;

    // biquad_hf node 1
    ip = `CELL(HF_GMIN, v1p, w1p) + `CELL(HF_GM2, w2n, w1p)
       + `CELL(HF_SELF1, w1p, w1p) + `CELL(HF_CROSS1, w1n, w1p);
    in = `CELL(HF_GMIN, v1n, w1n) + `CELL(HF_GM2, w2p, w1n)
       + `CELL(HF_SELF1, w1n, w1n) + `CELL(HF_CROSS1, w1p, w1n);
    d_h1d = 0.5 * (ip - in) / HF_NODE1_C;
    d_h1c = 0.5 * (ip + in) / HF_NODE1_CM;

    // biquad_hf node 2
    ip = `CELL(HF_GM1, w1p, w2p) + `CELL(HF_SELF2, w2p, w2p) + `CELL(HF_CROSS2, w2n, w2p);
    in = `CELL(HF_GM1, w1n, w2n) + `CELL(HF_SELF2, w2n, w2n) + `CELL(HF_CROSS2, w2p, w2n);
    d_h2d = 0.5 * (ip - in) / HF_NODE2_C;
    d_h2c = 0.5 * (ip + in) / HF_NODE2_CM;

    // source followers into the next stage, half the difference
    d_vo = ((BUFFER_GAIN * h2d - vo) / BUFFER_R - vo / LOAD_R) / LOAD_C;
  endtask

  // Heun step: Euler predictor at the last input, trapezoidal corrector at the new one
  always @(posedge clk) begin : heun
    real pin;
    real k[9], m[9];
    pin = 0.5 * vin;
    slopes(pin_last, lf1_charge_p, lf1_charge_n, lf2_d, lf2_c, hf1_d, hf1_c, hf2_d, hf2_c,
           buffered, k[0], k[1], k[2], k[3], k[4], k[5], k[6], k[7], k[8]);
    slopes(pin, lf1_charge_p + STEP * k[0], lf1_charge_n + STEP * k[1],
           lf2_d + STEP * k[2], lf2_c + STEP * k[3], hf1_d + STEP * k[4],
           hf1_c + STEP * k[5], hf2_d + STEP * k[6], hf2_c + STEP * k[7],
           buffered + STEP * k[8], m[0], m[1], m[2], m[3], m[4], m[5], m[6], m[7], m[8]);
    lf1_charge_p <= lf1_charge_p + 0.5 * STEP * (k[0] + m[0]);
    lf1_charge_n <= lf1_charge_n + 0.5 * STEP * (k[1] + m[1]);
    lf2_d <= lf2_d + 0.5 * STEP * (k[2] + m[2]);
    lf2_c <= lf2_c + 0.5 * STEP * (k[3] + m[3]);
    hf1_d <= hf1_d + 0.5 * STEP * (k[4] + m[4]);
    hf1_c <= hf1_c + 0.5 * STEP * (k[5] + m[5]);
    hf2_d <= hf2_d + 0.5 * STEP * (k[6] + m[6]);
    hf2_c <= hf2_c + 0.5 * STEP * (k[7] + m[7]);
    buffered <= buffered + 0.5 * STEP * (k[8] + m[8]);
    pin_last <= pin;
  end

  assign vout = 2.0 * buffered;

endmodule
