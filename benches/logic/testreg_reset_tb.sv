// ==================================================================================================
// testreg_reset_tb -- test register: no unknown output at power-up or after TEST falls
// ==================================================================================================
// Reset test of the test register (module testreg) in Icarus Verilog (iverilog -g2012). Four copies,
// each with its own power-up; while a copy's TEST is low every output is sampled every nanosecond and
// must be exactly 0 (!== 1'b0: X and Z fail). Each copy then makes eight loads with TEST high, of unknown
// or known bits, and drops TEST at four placements against SCK, then drives SCK and SDI at random over
// 0, 1, X and Z; after each fall every output must be 0 again. The outputs are not judged while TEST
// is high (unknown bits are loaded on purpose there; the function bench judges that mode).
// Power-up in a four-state simulation: every node starts unknown and TEST becomes a known 0 when the
// pad's pull-down (or the tester) takes hold, which is a falling edge of TEST. Case 4 is TEST low from
// time 0 with no transition at all (no such edge): the register itself is then unknown until its first
// clear event, and every output, SDO too, must still read 0, because each is gated by TEST.
// Prints each failure (FAIL ...) and, last, "LOGIC bench=testreg_reset_tb failures=N checks=M".
`timescale 1ns/1ps

// ---- One power-up case --------------------------------------------------------------------------
// CASE 1: TEST, SCK and SDI unknown (X); TEST to 0 at 10 ns; SCK and SDI stay X, no edge at all.
// CASE 2: TEST floating (Z) to 10 ns, then 0; SCK and SDI random over 0, 1, X, Z every nanosecond.
// CASE 3: TEST unknown (X) to 20 ns while SCK toggles (with X among its levels) and SDI is random, so
//         rising SCK edges shift unknown bits in before TEST settles; then TEST 0, the toggling goes on.
// CASE 4: TEST 0 from time 0, no transition; SCK and SDI X; SCK rises (from X) at 200 ns.
module testreg_power_up #(parameter int CASE = 1) ();
    logic TEST = (CASE == 2) ? 1'bz : (CASE == 4) ? 1'b0 : 1'bx;
    logic SCK, SDI;
    wire  SDO, OPEN, FORCE, SEL_VT, SEL_VFB, SEL_VBN, SEL_VA;

    testreg dut (.TEST(TEST), .SCK(SCK), .SDI(SDI), .SDO(SDO), .OPEN(OPEN), .FORCE(FORCE),
                 .SEL_VT(SEL_VT), .SEL_VFB(SEL_VFB), .SEL_VBN(SEL_VBN), .SEL_VA(SEL_VA));

    wire [6:0] outs = {SDO, OPEN, FORCE, SEL_VT, SEL_VFB, SEL_VBN, SEL_VA};

    int   failures  = 0;
    int   checks    = 0;
    bit   armed     = 0;   // TEST is low: every output judged
    bit   done      = 0;
    int   seed      = 7000 + CASE;   // fixed
    int   falls     = 0;

    `include "testreg_outputs.svh"   // out_name(k): the name of output bit k of {SDO ... SEL_VA}

    function automatic logic any4();   // 0, 1, X or Z
        int r;
        r = $random(seed) & 3;
        return r == 0 ? 1'b0 : r == 1 ? 1'b1 : r == 2 ? 1'bx : 1'bz;
    endfunction

    // ---- Sampler: half a nanosecond off every stimulus change -----------------------------------
    initial begin
        #0.5;
        forever begin
            if (armed) begin
                for (int k = 6; k >= 0; k--) begin
                    checks += 1;
                    if (outs[k] !== 1'b0) begin
                        failures += 1;
                        $display("FAIL %t power-up case %0d%s: %s=%b with TEST=%b (SCK=%b SDI=%b)",
                                 $realtime, CASE,
                                 falls > 0 ? $sformatf(", TEST fall %0d", falls) : "",
                                 out_name(k), outs[k], TEST, SCK, SDI);
                    end
                end
            end
            #1;
        end
    end

    // ---- Stimulus -------------------------------------------------------------------------------
    bit [4:0] known;
    int       place;

    initial begin
        SCK = 1'bx;
        SDI = 1'bx;
        if (CASE == 4) armed = 1;
        // power-up, 0 to 300 ns
        for (int t = 0; t < 300; t++) begin
            case (CASE)
                1: ;
                2: begin SCK = any4(); SDI = any4(); end
                3: begin SCK = (t % 4 < 2) ? 1'b0 : ((t % 16 == 2) ? 1'bx : 1'b1); SDI = any4(); end
                4: if (t == 200) SCK = 1'b1;
            endcase
            if (t == 10 && CASE == 1) begin TEST = 1'b0; armed = 1; end
            if (t == 10 && CASE == 2) begin TEST = 1'b0; armed = 1; end
            if (t == 20 && CASE == 3) begin TEST = 1'b0; armed = 1; end
            #1;
        end
        // after TEST falls: eight loads with TEST high, each ended by a fall at one of four placements
        for (int f = 0; f < 8; f++) begin
            SCK = 1'b0;
            SDI = 1'b0;
            #5;
            armed = 0;
            TEST  = 1'b1;        // clear released with SCK low, 45 ns before the first rising edge
            #45;
            known = $random(seed);
            for (int b = 4; b >= 0; b--) begin
                // bits 4 and 3 always 1 (open and force), the rest unknown in even loads
                SDI = (b >= 3) ? 1'b1 : (f % 2 == 0) ? 1'bx : known[b];
                #20 SCK = 1'b1;
                #20 SCK = 1'b0;
                #10;
            end
            SDI   = 1'b1;
            place = f % 4;
            case (place)
                0: ;                                         // SCK low
                1: begin #10 SCK = 1'b1; end                 // TEST falls on a rising SCK edge
                2: begin #10 SCK = 1'b1; #10; end            // SCK high
                3: begin #10 SCK = 1'bx; SDI = 1'bx; end     // SCK and SDI going unknown as TEST falls
            endcase
            TEST  = 1'b0;
            falls += 1;
            armed = 1;
            for (int t = 0; t < 100; t++) begin
                #1;
                SCK = any4();
                SDI = any4();
            end
        end
        #2;
        armed = 0;
        done  = 1;
    end
endmodule

// ---- Top: the four cases and the final line -----------------------------------------------------
module testreg_reset_tb;
    testreg_power_up #(.CASE(1)) c1 ();
    testreg_power_up #(.CASE(2)) c2 ();
    testreg_power_up #(.CASE(3)) c3 ();
    testreg_power_up #(.CASE(4)) c4 ();

    initial begin
        $timeformat(-9, 1, " ns", 10);
        wait (c1.done && c2.done && c3.done && c4.done);
        #1;
        $display("LOGIC bench=testreg_reset_tb failures=%0d checks=%0d",
                 c1.failures + c2.failures + c3.failures + c4.failures,
                 c1.checks + c2.checks + c3.checks + c4.checks);
        $finish;
    end

    // watchdog in simulated time: a hang ends without the final line
    initial begin
        #1ms;
        $display("LOGIC ERROR watchdog: the reset cases did not end within 1 ms of simulated time");
        $fatal(1);
    end
endmodule
