// Testbench of the spine block for the gate-level simulation step of
// `tclsh bin/odax.tcl block spine` (tcl/odax/block.tcl, odax::block::sim_*).
// It runs on the flow's routed netlist (6_final.v) with the odax Verilog
// models (verilog/odax.v) and the kit's sg13g2_stdcell Verilog models; it
// also compiles against the RTL (blocks/spine/spine.v).
//
// Plusargs:
//   +vectors=<file>  one vector a line, six hex fields:
//                    a8 b8 ci8 a b ci   (the inputs of the 8-bit odax_fa_1
//                    ripple, whose low four bits and ci8 the 4-bit
//                    odax_fapn_1 ripple reads too, and of the 4-bit
//                    odax_ha_1 adder, whose registers and carries the
//                    odax_xor3_1 second sum s3 reads too; the
//                    odax_csmx_1 select m takes the sums of the 4-bit
//                    odax_ha_1 adder and of the odax_fapn_1 ripple, by ci)
//                    written by block.tcl from the specification's fixed list
//                    and its fixed-seed draw
//
// The clock period is 10 ns.  The simulation is functional: iverilog runs
// without -gspecify, so the models' specify delays are not applied and every
// cell switches in zero time; timing is the OpenSTA step's.
//
// Sequence: reset held low for two clock cycles, the outputs read (all must
// be 0); reset released; vector k applied at the falling edge k, captured by
// the input registers at the next rising edge, the sums captured by the output
// registers one rising edge later and read at the falling edge k+2.  A
// watchdog stops the run after MAXV+20 clock cycles.
//
// Every vector prints one line with what the simulator shows
//   ODAX-SIM V <k> <a8> <b8> <ci8> <s8> <co8> <a> <b> <ci> <s> <co> <s4p> <co4p> <s3> <m>
// (s8, co8: the 8-bit odax_fa_1 ripple; s, co: the 4-bit odax_ha_1 adder;
// s4p, co4p: the 4-bit odax_fapn_1 ripple, fed from the low four bits of
// the a8, b8 registers and from the ci8 register; s3: the odax_xor3_1
// second sum of the 4-bit adder; m: the odax_csmx_1 select, s4p's sum
// when ci is 1 and s's when ci is 0) and, when
// {co8,s8} != a8+b8+ci8, {co,s} != a+b+ci,
// {co4p,s4p} != a8[3:0]+b8[3:0]+ci8, s3 != the low four bits of a+b+ci or
// m != (ci ? a8[3:0]+b8[3:0]+ci8 : a+b+ci)[3:0]
// (!== on every bit, so x or z fails too), a line ODAX-SIM MISMATCH.  The
// reset line shows
//   ODAX-SIM RESET <s8> <co8> <s> <co> <s4p> <co4p> <s3> <m>
// The end lines give the counts (8-bit odax_fa_1, 4-bit odax_ha_1, 4-bit
// odax_fapn_1, odax_xor3_1 s3, odax_csmx_1 m):
//   ODAX-SIM CHECKED <n8> <n4> <n4p> <n3> <nm> MISMATCHES <m>
//   ODAX-SIM END
// block.tcl judges these lines (odax::block::sim_verdict): it recounts the V
// lines, recomputes each sum from their inputs and compares the counts with
// the number of vectors it wrote.
`timescale 1ns/1ps

module spine_tb;
    localparam MAXV = 4096;
    localparam real PERIOD = 10.0;

    reg        clk = 1'b0;
    reg        rst_n = 1'b0;
    reg  [3:0] a = 4'b0, b = 4'b0;
    reg        ci = 1'b0;
    reg  [7:0] a8 = 8'b0, b8 = 8'b0;
    reg        ci8 = 1'b0;
    wire [3:0] s;
    wire       co;
    wire [7:0] s8;
    wire       co8;
    wire [3:0] s4p;
    wire       co4p;
    wire [3:0] s3;
    wire [3:0] m;

    spine dut (
        .clk(clk), .rst_n(rst_n),
        .a(a), .b(b), .ci(ci), .s(s), .co(co),
        .a8(a8), .b8(b8), .ci8(ci8), .s8(s8), .co8(co8),
        .s4p(s4p), .co4p(co4p), .s3(s3), .m(m)
    );

    reg  [7:0] va8 [0:MAXV-1];
    reg  [7:0] vb8 [0:MAXV-1];
    reg        vci8 [0:MAXV-1];
    reg  [3:0] va [0:MAXV-1];
    reg  [3:0] vb [0:MAXV-1];
    reg        vci [0:MAXV-1];

    integer n, j, fd, got, mism, n8, n4, n4p, n3, nm;
    reg [1023:0] vfile;
    reg [31:0] f0, f1, f2, f3, f4, f5;
    reg [8:0] want8;
    reg [4:0] want4;
    reg [4:0] want4p;
    reg [3:0] wantm;

    // Read the vector file; any line that is not six hex fields stops the run.
    task read_vectors;
        begin
            if (!$value$plusargs("vectors=%s", vfile)) begin
                $display("ODAX-SIM ERROR no +vectors=<file>");
                $finish;
            end
            fd = $fopen(vfile, "r");
            if (fd == 0) begin
                $display("ODAX-SIM ERROR cannot open the vector file %0s", vfile);
                $finish;
            end
            n = 0;
            got = $fscanf(fd, "%h %h %h %h %h %h\n", f0, f1, f2, f3, f4, f5);
            while (got == 6) begin
                if (n >= MAXV) begin
                    $display("ODAX-SIM ERROR more than %0d vectors", MAXV);
                    $finish;
                end
                if (f0 > 8'hff || f1 > 8'hff || f2 > 1 || f3 > 4'hf || f4 > 4'hf || f5 > 1) begin
                    $display("ODAX-SIM ERROR vector %0d out of range", n);
                    $finish;
                end
                va8[n] = f0; vb8[n] = f1; vci8[n] = f2;
                va[n]  = f3; vb[n]  = f4; vci[n]  = f5;
                n = n + 1;
                got = $fscanf(fd, "%h %h %h %h %h %h\n", f0, f1, f2, f3, f4, f5);
            end
            if (!$feof(fd)) begin
                $display("ODAX-SIM ERROR unreadable vector line %0d", n + 1);
                $finish;
            end
            $fclose(fd);
            $display("ODAX-SIM READ %0d", n);
        end
    endtask

    // Compares the outputs with the sums of vector i and prints its line.
    task check_vector(input integer i);
        begin
            want8 = va8[i] + vb8[i] + vci8[i];
            want4 = va[i] + vb[i] + vci[i];
            want4p = va8[i][3:0] + vb8[i][3:0] + vci8[i];
            wantm = vci[i] ? want4p[3:0] : want4[3:0];
            $display("ODAX-SIM V %0d %h %h %h %h %h %h %h %h %h %h %h %h %h %h", i,
                     va8[i], vb8[i], vci8[i], s8, co8, va[i], vb[i], vci[i], s, co, s4p, co4p, s3, m);
            if ({co8, s8} !== want8) begin
                mism = mism + 1;
                $display("ODAX-SIM MISMATCH %0d 8-bit: %h + %h + %h gave co8 %b s8 %h, want co8 %b s8 %h",
                         i, va8[i], vb8[i], vci8[i], co8, s8, want8[8], want8[7:0]);
            end
            if ({co, s} !== want4) begin
                mism = mism + 1;
                $display("ODAX-SIM MISMATCH %0d 4-bit: %h + %h + %h gave co %b s %h, want co %b s %h",
                         i, va[i], vb[i], vci[i], co, s, want4[4], want4[3:0]);
            end
            if ({co4p, s4p} !== want4p) begin
                mism = mism + 1;
                $display("ODAX-SIM MISMATCH %0d 4-bit odax_fapn_1: %h + %h + %h gave co4p %b s4p %h, want co4p %b s4p %h",
                         i, va8[i][3:0], vb8[i][3:0], vci8[i], co4p, s4p, want4p[4], want4p[3:0]);
            end
            if (s3 !== want4[3:0]) begin
                mism = mism + 1;
                $display("ODAX-SIM MISMATCH %0d odax_xor3_1 s3: %h + %h + %h gave s3 %h, want s3 %h",
                         i, va[i], vb[i], vci[i], s3, want4[3:0]);
            end
            if (m !== wantm) begin
                mism = mism + 1;
                $display("ODAX-SIM MISMATCH %0d odax_csmx_1 m: ci %h between 4-bit sum %h and odax_fapn_1 sum %h gave m %h, want m %h",
                         i, vci[i], want4[3:0], want4p[3:0], m, wantm);
            end
            n8 = n8 + 1;
            n4 = n4 + 1;
            n4p = n4p + 1;
            n3 = n3 + 1;
            nm = nm + 1;
        end
    endtask

    always #(PERIOD / 2.0) clk = ~clk;

    initial begin
        #(PERIOD * (MAXV + 20));
        $display("ODAX-SIM ERROR watchdog: %0d clock cycles", MAXV + 20);
        $finish;
    end

    initial begin
        mism = 0; n8 = 0; n4 = 0; n4p = 0; n3 = 0; nm = 0;
        read_vectors;
        // reset: two cycles low, outputs read at the second falling edge
        @(negedge clk);
        @(negedge clk);
        $display("ODAX-SIM RESET %h %h %h %h %h %h %h %h", s8, co8, s, co, s4p, co4p, s3, m);
        if ({co8, s8, co, s, co4p, s4p, s3, m} !== 27'b0) begin
            mism = mism + 1;
            $display("ODAX-SIM MISMATCH reset: outputs not 0");
        end
        rst_n = 1'b1;
        for (j = 0; j <= n + 1; j = j + 1) begin
            if (j >= 2) check_vector(j - 2);
            if (j < n) begin
                a8 = va8[j]; b8 = vb8[j]; ci8 = vci8[j];
                a = va[j];   b = vb[j];   ci = vci[j];
            end
            @(negedge clk);
        end
        $display("ODAX-SIM CHECKED %0d %0d %0d %0d %0d MISMATCHES %0d", n8, n4, n4p, n3, nm, mism);
        $display("ODAX-SIM END");
        $finish;
    end
endmodule
