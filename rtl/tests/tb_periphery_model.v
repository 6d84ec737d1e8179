// Behavioural periphery model (fast_strobe.views.verilog) against transistor-level vectors
// (fast_strobe.views.verilog.transistor_vectors): the same input sequence and SAE timing as the ngspice run.
// Each vector line: <sign> <Q at end of compare> <QB then> <Q at end of the next reset>.
// Compile: iverilog -g2012 -DMODEL=<cell> -o tb.vvp <model.v> tb_periphery_model.v
// Run:     vvp -n tb.vvp +vectors=<file> +n=<lines>        Prints PASS tb_periphery_model or FAIL lines.
`timescale 1ns/1ps
`ifndef MODEL
`define MODEL fs_periphery
`endif
module tb_periphery_model;
  localparam integer COLS = 2;
  localparam real T_CLK = 10.0;
  reg sae = 1'b0;
  reg [COLS-1:0] bl = 0, blb = 0;
  // trim code 0 on the complementary bank: active-low enables high, their complements low
  reg [4*COLS-1:0] enp_n = {4*COLS{1'b1}}, enn_n = {4*COLS{1'b1}};
  reg [4*COLS-1:0] enp = {4*COLS{1'b0}}, enn = {4*COLS{1'b0}};
  reg rbl_pre_n = 1'b0, wle = 1'b0;
  wire [COLS-1:0] q, qb;
  wire rsae;
  wire vdd, vss;
  integer n, k, errors;
  reg [8*256-1:0] fname;

  `MODEL dut (.VDD(vdd), .VSS(vss), .SAE(sae), .BL(bl), .BLB(blb), .Q(q), .QB(qb), .ENP_N(enp_n), .ENN_N(enn_n),
              .ENP(enp), .ENN(enn), .RBL_PRE_N(rbl_pre_n), .WLE(wle), .RSAE(rsae));

  integer fd, r, s, q1, qb1, qh, qh_prev;
  initial begin
    errors = 0;
    if (!$value$plusargs("vectors=%s", fname)) begin $display("FAIL no +vectors="); $finish; end
    fd = $fopen(fname, "r");
    if (fd == 0) begin $display("FAIL cannot open vectors"); $finish; end
    n = 0;
    while (!$feof(fd)) begin
      r = $fscanf(fd, "%d %d %d %d\n", s, q1, qb1, qh);
      if (r == 4) begin
        // one SAE period: reset (low) for T/2 with the inputs set 0.5 ns in, then compare (high) for T/2
        #(0.5);
        bl[0] = s[0]; blb[0] = ~s[0];
        bl[1] = ~s[0]; blb[1] = s[0];     // the other sense amp reads the complement
        #(T_CLK / 2 - 0.6);
        if (n > 0 && q[0] !== qh_prev[0]) begin
          errors = errors + 1;
          $display("FAIL cycle %0d: hold through reset, transistor Q %0d, model %b", n - 1, qh_prev, q[0]);
        end
        #(0.1);
        sae = 1'b1;
        #(T_CLK / 2 - 0.1);
        if (q[0] !== q1[0] || qb[0] !== qb1[0]) begin
          errors = errors + 1;
          $display("FAIL cycle %0d: sign %0d, transistor Q/QB %0d%0d, model %b%b", n, s, q1, qb1, q[0], qb[0]);
        end
        if (q[1] !== ~q1[0]) begin
          errors = errors + 1;
          $display("FAIL cycle %0d: complement column Q %b", n, q[1]);
        end
        #(0.1);
        sae = 1'b0;
        qh_prev = qh;
        n = n + 1;
      end
    end
    #(T_CLK / 2 - 0.1);
    if (n > 0 && q[0] !== qh_prev[0]) begin
      errors = errors + 1;
      $display("FAIL cycle %0d: hold through reset, transistor Q %0d, model %b", n - 1, qh_prev, q[0]);
    end
    // warnings, checked by the test from the output: enables on both sides of sense amp 1 (each enable
    // with its complement, in one assignment); then sense amp 0 with ENP not ~ENP_N and sense amp 1 with
    // ENN not ~ENN_N
    {enn_n[4], enn[4], enp_n[5], enp[5]} = 4'b0101;
    #1 enp[2] = 1'b1;
    #1 enn[7] = 1'b1;
    // RSAE
    #1 rbl_pre_n = 1'b1;
    #1 wle = 1'b1;
    #20 if (rsae !== 1'b1) begin errors = errors + 1; $display("FAIL RSAE did not rise after WLE"); end
    wle = 1'b0; rbl_pre_n = 1'b0;
    #20 if (rsae !== 1'b0) begin errors = errors + 1; $display("FAIL RSAE did not fall after RBL_PRE_N"); end
    if (n == 0) begin errors = errors + 1; $display("FAIL no vectors read"); end
    if (errors == 0) $display("PASS tb_periphery_model %0d vectors", n);
    $finish;
  end
endmodule
