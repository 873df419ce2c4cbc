`timescale 1ns / 1ps

// +step: response to a small input step, for the small-signal transfer
// +tones: two tones of equal amplitude, recorded after the filter has settled
// +node=NAME records an inner node (lf2_d, lf2_c, hf1_d, hf1_c, hf2_d, hf2_c) in place of vout
module testbench;
  import subgem_params::*;

  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  real vin = 0.0;
  real vout;
  real amplitude, frequency_a, frequency_b, settle, span, time_s;
  integer steps, skip, step, file;
  string out_path, node;

  subgem_model dut (.clk(clk), .vin(vin), .vout(vout));

  function automatic real probe(input string name);
    if (name == "vout") return vout;
    if (name == "lf2_d") return dut.lf2_d;
    if (name == "lf2_c") return dut.lf2_c;
    if (name == "hf1_d") return dut.hf1_d;
    if (name == "hf1_c") return dut.hf1_c;
    if (name == "hf2_d") return dut.hf2_d;
    if (name == "hf2_c") return dut.hf2_c;
    $fatal(1, "no node %s in the model", name);
    return 0.0;
  endfunction

  initial begin
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE given");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude=V given");
    if (!$value$plusargs("span=%f", span)) $fatal(1, "no +span=S given");
    if (!$value$plusargs("settle=%f", settle)) settle = 0.0;
    if (!$value$plusargs("node=%s", node)) node = "vout";
    void'(probe(node));
    if ($test$plusargs("tones")) begin
      if (!$value$plusargs("fa=%f", frequency_a) || !$value$plusargs("fb=%f", frequency_b))
        $fatal(1, "+tones needs +fa=HZ and +fb=HZ");
    end else if (!$test$plusargs("step")) begin
      $fatal(1, "give +step or +tones");
    end

    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "cannot write %s", out_path);
    $fdisplay(file, "# step %.9e", STEP);
    skip = $rtoi(settle / STEP + 0.5);
    steps = skip + $rtoi(span / STEP + 0.5);

    for (step = 1; step <= steps; step++) begin
      time_s = step * STEP;
      if ($test$plusargs("tones"))
        vin = amplitude * ($sin(2.0 * PI * frequency_a * time_s)
                           + $sin(2.0 * PI * frequency_b * time_s));
      else
        vin = amplitude;
      #(STEP * 0.5e9) clk = 1'b1;
      #(STEP * 0.5e9) clk = 1'b0;
      if (step >= skip) $fdisplay(file, "%.9e %.12e %.12e", time_s, vin, probe(node));
    end
    $fclose(file);
    $finish;
  end
endmodule
