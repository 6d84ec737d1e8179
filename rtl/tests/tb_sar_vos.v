// Self-checking Icarus testbench of sar_vos: a behavioural comparator with a known offset and
// hysteresis (threshold VOS + H/2 after a 0 decision, VOS - H/2 after a 1), thresholds in units
// of 1/4 LSB so that no case sits exactly on a code. Each case must find
//   vos_r = floor(threshold_R) in codes (largest code whose input is below the rising threshold),
//   vos_f = floor(threshold_F), with err = 0 and done = 1 after exactly 4N falling edges;
// an out-of-range offset must raise err. Prints PASS/FAIL lines; `$fatal` on any failure.
`timescale 1ns/1ps
module tb_sar_vos;
    localparam N = 10;
    localparam integer MID = 1 << (N - 1);
    reg clk = 1'b0;
    reg q = 1'b0;
    wire [N-1:0] code, vos_r, vos_f;
    wire done, err;
    integer vos_q, hys_q;  // comparator offset and hysteresis, quarter-LSB units (code space)
    integer fails = 0;
    integer edges;

    sar_vos #(.N(N)) dut (.clk(clk), .q(q), .code(code), .vos_r(vos_r), .vos_f(vos_f), .done(done), .err(err));

    // Behavioural comparator: decides at the rising edge on the code applied then, like the bench.
    // vid in quarter-LSB units = 4*(code - MID); threshold depends on the previous decision.
    always @(posedge clk) begin
        if (4 * ($signed({1'b0, code}) - MID) > (q ? vos_q - hys_q / 2 : vos_q + hys_q / 2)) q <= 1'b1;
        else q <= 1'b0;
    end

    function integer floor4(input integer x);  // floor(x/4) for negative x too
        floor4 = (x >= 0) ? x / 4 : -((-x + 3) / 4);
    endfunction

    task run_case(input integer v, input integer h, input expect_err);
        integer want_r, want_f;
        begin
            vos_q = v; hys_q = h;
            // restart the tester: Icarus re-runs nothing, so reset its state through hierarchy
            dut.pass_f = 0; dut.prime = 1; dut.r = 0; dut.bitv = 1 << (N - 1);
            dut.code = 0; dut.done = 0; dut.err = 0; q = 0;
            edges = 0;
            while (!dut.done && edges < 4 * N + 2) begin
                #5 clk = 1; #5 clk = 0; edges = edges + 1;
                #1;  // let the tester's non-blocking updates of this edge land before testing done
            end
            // rising threshold in codes relative to MID: (v + h/2)/4; result = MID + floor(...)
            want_r = MID + floor4(v + h / 2);
            want_f = MID + floor4(v - h / 2);
            if (expect_err) begin
                if (err !== 1'b1) begin
                    $display("FAIL vos=%0d/4 hys=%0d/4: expected err", v, h); fails = fails + 1;
                end else $display("PASS vos=%0d/4 hys=%0d/4: err raised", v, h);
            end else if (err !== 1'b0 || done !== 1'b1 || edges != 4 * N
                         || vos_r != want_r || vos_f != want_f) begin
                $display("FAIL vos=%0d/4 hys=%0d/4: r=%0d (want %0d) f=%0d (want %0d) err=%b done=%b edges=%0d",
                         v, h, vos_r, want_r, vos_f, want_f, err, done, edges);
                fails = fails + 1;
            end else
                $display("PASS vos=%0d/4 hys=%0d/4: r=%0d f=%0d", v, h, vos_r, vos_f);
        end
    endtask

    initial begin
        run_case(0 + 1, 0, 0);        // +0.25 LSB, no hysteresis
        run_case(-37 * 4 + 2, 0, 0);  // -36.5 LSB
        run_case(123 * 4 + 1, 8, 0);  // +123.25 LSB, 2 LSB hysteresis
        run_case(-250 * 4 - 3, 22, 0);// -250.75 LSB, 5.5 LSB hysteresis
        run_case(501 * 4 + 2, 4, 0);  // near the top of the range
        run_case(-509 * 4 + 1, 6, 0); // near the bottom
        run_case(600 * 4, 0, 1);      // beyond +full scale: the F prime cannot decide 1
        run_case(-600 * 4, 0, 1);     // beyond -full scale: the R prime cannot decide 0
        if (fails != 0) $fatal(1, "%0d case(s) failed", fails);
        $display("ALL PASS");
        $finish;
    end
endmodule
