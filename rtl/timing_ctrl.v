// fast-strobe read timing controller (runs inside ngspice through d_cosim; Icarus unit test in tests/).
// One read per CLK period:
//   CLK rises with RD=1  -> precharge off (PRE_N=1), wordline on (WL_EN=1), replica armed (RBL_PRE_N=1)
//   SAE rises (fired by the replica inverter through drawn devices) -> wordline off (stops the
//                            bitline discharge: saves power, keeps the swing bounded), DONE=1
//   CLK falls             -> everything back to precharge (PRE_N=0, RBL_PRE_N=0, WL_EN=0, DONE=0)
// Reset (RST_N=0) holds the precharge state. SAE itself is analog: the controller never drives it.
module timing_ctrl (
    input  wire clk,
    input  wire rst_n,
    input  wire rd,
    input  wire sae,
    output reg  pre_n,
    output reg  rbl_pre_n,
    output reg  wl_en,
    output reg  done
);
    reg active;      // set on the CLK rising edge of a read
    reg fired;       // SAE seen in this access

    always @(posedge clk or negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= 1'b0;
        end else if (clk) begin
            active <= rd;
        end else begin
            active <= 1'b0;
        end
    end

    always @(posedge sae or negedge active or negedge rst_n) begin
        if (!rst_n)        fired <= 1'b0;
        else if (!active)  fired <= 1'b0;
        else               fired <= 1'b1;
    end

    always @(*) begin
        pre_n     = active;
        rbl_pre_n = active;
        wl_en     = active & ~fired;
        done      = active & fired;
    end
endmodule
