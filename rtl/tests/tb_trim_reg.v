// Self-checking unit test of trim_reg (Icarus stand-alone).
`timescale 1ps/1ps
module tb_trim_reg;
    reg sclk = 0, rst_n = 1, load = 0, sdi = 0;
    wire os_sign, sdo;
    wire [3:0] os_mag;
    wire [2:0] rep;
    wire [3:0] en_p_n, en_n_n, en_p, en_n;
    integer errors = 0, i, code;
    // the last loaded value: outputs must keep it while a new word shifts in
    reg [3:0] prev_mag = 0;
    reg [2:0] prev_rep = 3'b100;
    reg [7:0] code_last = 8'b0000_0100;
    trim_reg dut(.sclk(sclk), .rst_n(rst_n), .load(load), .sdi(sdi), .os_sign(os_sign), .os_mag(os_mag),
                 .rep(rep), .sdo(sdo), .en_p_n(en_p_n), .en_n_n(en_n_n), .en_p(en_p), .en_n(en_n));

    task check(input s, input [3:0] m, input [2:0] r, input [8*24-1:0] what);
        if ({os_sign, os_mag, rep} !== {s, m, r}) begin
            $display("FAIL %0s: got %b %b %b want %b %b %b", what, os_sign, os_mag, rep, s, m, r);
            errors = errors + 1;
        end
        // the bank enables: active low, magnitude on the side the sign selects, the other side all off
        if (en_p_n !== (s ? 4'b1111 : ~m) || en_n_n !== (s ? ~m : 4'b1111)) begin
            $display("FAIL %0s: enables p %b n %b for sign %b mag %b", what, en_p_n, en_n_n, s, m);
            errors = errors + 1;
        end
        if (en_p !== ~en_p_n || en_n !== ~en_n_n) begin
            $display("FAIL %0s: complements p %b/%b n %b/%b", what, en_p, en_p_n, en_n, en_n_n);
            errors = errors + 1;
        end
    endtask

    initial begin
        #1 rst_n = 0;
        #5 check(0, 4'd0, 3'b100, "reset value");
        rst_n = 1;
        for (code = 0; code < 256; code = code + 37) begin
            load = 1;
            for (i = 7; i >= 0; i = i - 1) begin
                sdi = code[i]; #10 sclk = 1; #10 sclk = 0;
                if (i == 3) check(code_last[7], code_last[6:3], code_last[2:0], "hold while shifting");
            end
            #10 load = 0; #10;
            check(code[7], code[6:3], code[2:0], "loaded");
            code_last = code[7:0];
        end
        // SCLK without LOAD changes nothing: not the outputs, not the shift register (seen on SDO)
        load = 1;
        for (i = 7; i >= 0; i = i - 1) begin sdi = (i == 7); #10 sclk = 1; #10 sclk = 0; end
        #10 load = 0; #10;
        code_last = 8'b1000_0000;
        sdi = 0; #10 sclk = 1; #10 sclk = 0; #10;
        check(code_last[7], code_last[6:3], code_last[2:0], "no load");
        if (sdo !== 1'b1) begin $display("FAIL shift without LOAD moved SDO"); errors = errors + 1; end
        if (errors == 0) $display("PASS tb_trim_reg");
        else $fatal(1, "tb_trim_reg: %0d errors", errors);
        $finish;
    end
endmodule
