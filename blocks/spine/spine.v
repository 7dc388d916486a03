// spine: a stand-in for the csla4 block of the odax product requirements
// (section 5) until the carry-select block is built.  Three registered
// adders, a second sum of the first and a select between two sums in one
// block:
//  - a 4-bit adder, s = a + b + ci, of odax_ha_1 half adders instantiated by
//    name: each bit is two half adders (a^b, then with the carry in) and an
//    OR of their carries;
//  - an 8-bit ripple-carry adder, {co8, s8} = a8 + b8 + ci8, of eight
//    odax_fa_1 full adders instantiated by name, the carry of each bit into
//    the CI of the next;
//  - beside it, a 4-bit ripple-carry adder, {co4p, s4p} = a8[3:0] +
//    b8[3:0] + ci8, of four odax_fapn_1 full adders (the pseudo-NMOS adder
//    with level drivers, the same function as odax_fa_1) instantiated by
//    name, the carry of each bit into the CI of the next.  It reads the low
//    four bits of the odax_fa_1 ripple's input registers (a8_q[3:0],
//    b8_q[3:0]) and its carry-in register ci8_q, and has output registers
//    of its own;
//  - on the 4-bit adder's own registers, a second sum s3 of four
//    odax_xor3_1 three-input XORs instantiated by name, s3[i] = a_q[i] ^
//    b_q[i] ^ c[i], where c[i] is that adder's carry into bit i (c[0] the
//    ci register, c[i+1] the OR of bit i's two half-adder carries), with
//    output registers of its own; it equals s (the low four bits of
//    a + b + ci);
//  - a select m between the sums of the 4-bit odax_ha_1 adder and of the
//    odax_fapn_1 ripple, of two odax_csmx_1 carry-select muxes
//    instantiated by name (X = S ? D1 : D0, CO = S ? C1 : C0), each taking
//    two bits (X the lower, CO the upper): S is the 4-bit adder's carry-in
//    register ci_q, D0 and C0 that adder's sum bits, D1 and C1 the
//    odax_fapn_1 ripple's; with output registers of its own, so that
//    m = ci ? (a8[3:0] + b8[3:0] + ci8)[3:0] : (a + b + ci)[3:0].
// The registers on the inputs and outputs are inferred flops that the flow
// maps to the kit's sg13g2_dfrbp_1 (asynchronous active-low reset).
module spine (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       ci,
    output reg  [3:0] s,
    output reg        co,
    input  wire [7:0] a8,
    input  wire [7:0] b8,
    input  wire       ci8,
    output reg  [7:0] s8,
    output reg        co8,
    output reg  [3:0] s4p,
    output reg        co4p,
    output reg  [3:0] s3,
    output reg  [3:0] m
);
    // ---- 4-bit adder of odax_ha_1
    reg  [3:0] a_q, b_q;
    reg        ci_q;
    wire [3:0] p, g, sum, gc;
    wire [4:0] c;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a_q  <= 4'b0;
            b_q  <= 4'b0;
            ci_q <= 1'b0;
        end else begin
            a_q  <= a;
            b_q  <= b;
            ci_q <= ci;
        end
    end

    assign c[0] = ci_q;

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : bit_slice
            odax_ha_1 u_ha_pg  (.S(p[i]),   .CO(g[i]),  .A(a_q[i]), .B(b_q[i]));
            odax_ha_1 u_ha_sum (.S(sum[i]), .CO(gc[i]), .A(p[i]),   .B(c[i]));
            assign c[i+1] = g[i] | gc[i];
        end
    endgenerate

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s  <= 4'b0;
            co <= 1'b0;
        end else begin
            s  <= sum;
            co <= c[4];
        end
    end

    // ---- 8-bit ripple-carry adder of odax_fa_1
    reg  [7:0] a8_q, b8_q;
    reg        ci8_q;
    wire [7:0] sum8;
    wire [8:0] c8;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a8_q  <= 8'b0;
            b8_q  <= 8'b0;
            ci8_q <= 1'b0;
        end else begin
            a8_q  <= a8;
            b8_q  <= b8;
            ci8_q <= ci8;
        end
    end

    assign c8[0] = ci8_q;

    generate
        for (i = 0; i < 8; i = i + 1) begin : fa_slice
            odax_fa_1 u_fa (.S(sum8[i]), .CO(c8[i+1]), .A(a8_q[i]), .B(b8_q[i]), .CI(c8[i]));
        end
    endgenerate

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s8  <= 8'b0;
            co8 <= 1'b0;
        end else begin
            s8  <= sum8;
            co8 <= c8[8];
        end
    end

    // ---- 4-bit ripple-carry adder of odax_fapn_1, on the low four bits of
    // the odax_fa_1 ripple's input registers and its carry-in register
    wire [3:0] sum4p;
    wire [4:0] c4p;

    assign c4p[0] = ci8_q;

    generate
        for (i = 0; i < 4; i = i + 1) begin : fapn_slice
            odax_fapn_1 u_fapn (.S(sum4p[i]), .CO(c4p[i+1]), .A(a8_q[i]), .B(b8_q[i]), .CI(c4p[i]));
        end
    endgenerate

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s4p  <= 4'b0;
            co4p <= 1'b0;
        end else begin
            s4p  <= sum4p;
            co4p <= c4p[4];
        end
    end

    // ---- second sum of the 4-bit adder of odax_ha_1: one odax_xor3_1 a
    // bit on its input registers and its carry into that bit
    wire [3:0] sum3;

    generate
        for (i = 0; i < 4; i = i + 1) begin : xor3_slice
            odax_xor3_1 u_xor3 (.X(sum3[i]), .A(a_q[i]), .B(b_q[i]), .C(c[i]));
        end
    endgenerate

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s3 <= 4'b0;
        end else begin
            s3 <= sum3;
        end
    end

    // ---- select between the 4-bit odax_ha_1 adder's sum (S = 0) and the
    // odax_fapn_1 ripple's (S = 1) by the 4-bit adder's carry-in register:
    // two odax_csmx_1, each taking two bits (X the lower, CO the upper)
    wire [3:0] msel;

    generate
        for (i = 0; i < 2; i = i + 1) begin : csmx_slice
            odax_csmx_1 u_csmx (.X(msel[2*i]), .CO(msel[2*i+1]),
                                .D0(sum[2*i]),   .D1(sum4p[2*i]),
                                .C0(sum[2*i+1]), .C1(sum4p[2*i+1]),
                                .S(ci_q));
        end
    endgenerate

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            m <= 4'b0;
        end else begin
            m <= msel;
        end
    end
endmodule
