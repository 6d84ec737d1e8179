// sar_vos: smart-resettable SAR offset tester (after Omran's SRSAR), run inside ngspice via XSPICE
// d_cosim (Verilator) and stand-alone under Icarus (rtl/tests/tb_sar_vos.v).
//
// The bench turns `code` into a differential input  vid = (code - 2^(N-1)) * LSB  and clocks the
// comparator with `clk` (high = compare). At every falling edge of clk the comparator decision `q`
// (1 when vid is above the comparator's threshold) is settled and held by its SR latch; the tester
// reads it there and sets the code for the next compare phase.
//
// Two searches of N bits each, every trial cycle preceded by a prime cycle at a full-scale input:
//   pass R: prime at code 0 (vid = -full scale, decision q=0), so every trial is approached from
//           below -> rising threshold Vos,R;
//   pass F: prime at code 2^N-1 (q=1), trials approached from above -> falling threshold Vos,F.
// Each result is the largest code whose decision was 0: the threshold lies between it and code+1.
// 4N compare cycles in all; `done` rises at the falling edge that ends the last trial.
// `err` latches 1 if a prime cycle did not give its expected decision (offset beyond full scale,
// or a comparator that does not resolve).
module sar_vos #(parameter N = 10) (
    input  wire         clk,
    input  wire         q,
    output reg  [N-1:0] code,
    output reg  [N-1:0] vos_r,
    output reg  [N-1:0] vos_f,
    output reg          done,
    output reg          err
);
    localparam [N-1:0] ONES = {N{1'b1}};
    localparam [N-1:0] ZERO = {N{1'b0}};

    reg         pass_f;  // 0: searching Vos,R; 1: searching Vos,F
    reg         prime;   // the cycle now ending was a prime cycle
    reg [N-1:0] r;       // result register of the running search
    reg [N-1:0] bitv;    // one-hot bit under trial
    reg [N-1:0] rnext;

    initial begin
        pass_f = 1'b0; prime = 1'b1; r = ZERO; bitv = {1'b1, {(N-1){1'b0}}};
        code = ZERO; vos_r = ZERO; vos_f = ZERO; done = 1'b0; err = 1'b0;
    end

    always @(negedge clk) begin
        if (!done) begin
            if (prime) begin
                if (q != pass_f) err <= 1'b1;  // prime R must decide 0, prime F must decide 1
                code  <= r | bitv;             // next cycle: the trial
                prime <= 1'b0;
            end else begin
                rnext = q ? r : (r | bitv);    // keep the bit while the input is still below threshold
                prime <= 1'b1;
                if (bitv[0]) begin             // last bit of this search
                    if (!pass_f) begin
                        vos_r  <= rnext;
                        pass_f <= 1'b1;
                        r      <= ZERO;
                        bitv   <= {1'b1, {(N-1){1'b0}}};
                        code   <= ONES;        // prime F
                    end else begin
                        vos_f <= rnext;
                        done  <= 1'b1;
                        code  <= {1'b1, {(N-1){1'b0}}};  // park at vid = 0
                    end
                end else begin
                    r    <= rnext;
                    bitv <= bitv >> 1;
                    code <= pass_f ? ONES : ZERO;
                end
            end
        end
    end
endmodule
