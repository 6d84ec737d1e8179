// fast-strobe trim register: 4-bit magnitude + sign offset trim, 3-bit replica pull-down trim.
// Loaded serially (SDI on SCLK rising, MSB first: sign, mag[3:0], rep[2:0]) while LOAD=1; outputs update
// only when LOAD falls, so the trim never glitches through intermediate codes during a shift.
// Reset gives the neutral offset code (sign 0, magnitude 0) and the replica code REP_RESET: the code at which
// the replica column pulls down with its sized cell count (3'b100, the middle, where the column has room for
// three steps above it; the compiler states the value for each macro height, e.g. 3'b111 at 16 rows).
// The offset trim bank (fs_trim_bank) takes active-low enables per drain node: sign 0 puts the
// magnitude on Di+ (en_p_n), sign 1 on Di- (en_n_n); the other side's bank stays off. Decoding
// here, in the register's logic, keeps the analog bank free of logic: varactors only. en_p / en_n are the
// complements the bank's other half needs.
module trim_reg #(parameter [2:0] REP_RESET = 3'b100) (
    input  wire       sclk,
    input  wire       rst_n,
    input  wire       load,
    input  wire       sdi,
    output reg        os_sign,
    output reg  [3:0] os_mag,
    output reg  [2:0] rep,
    output wire       sdo,
    output wire [3:0] en_p_n,
    output wire [3:0] en_n_n,
    output wire [3:0] en_p,
    output wire [3:0] en_n
);
    assign en_p_n = ~(os_mag & {4{~os_sign}});
    assign en_n_n = ~(os_mag & {4{os_sign}});
    // complements: the bank is complementary (every pair has a device on in either state)
    assign en_p = ~en_p_n;
    assign en_n = ~en_n_n;
    reg [7:0] shift;
    assign sdo = shift[7];

    always @(posedge sclk or negedge rst_n) begin
        if (!rst_n)     shift <= {5'b0_0000, REP_RESET};
        else if (load)  shift <= {shift[6:0], sdi};
    end

    always @(negedge load or negedge rst_n) begin
        if (!rst_n) begin
            os_sign <= 1'b0;
            os_mag  <= 4'd0;
            rep     <= REP_RESET;
        end else begin
            {os_sign, os_mag, rep} <= shift;
        end
    end
endmodule
