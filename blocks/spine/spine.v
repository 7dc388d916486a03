// spine: a small stand-in for the csla4 block of the odax product
// requirements (section 5).  A registered 4-bit adder, s = a + b + ci, built
// from odax_ha_1 half adders instantiated by name: each bit is two half
// adders (a^b, then with the carry in) and an OR of their carries.  The
// registers on the inputs and outputs are inferred flops that the flow maps to
// the kit's sg13g2_dfrbp_1 (asynchronous active-low reset).
module spine (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       ci,
    output reg  [3:0] s,
    output reg        co
);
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
endmodule
