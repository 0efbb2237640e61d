// ==================================================================================================
// testreg_tb -- test register against its reference model, every output checked
// ==================================================================================================
// Self-checking bench of the test register (module testreg) in Icarus Verilog (iverilog -g2012). The
// reference model below is written from the register's documented behaviour, not from its RTL:
//   - five bits, shifted on the rising edge of SCK from SDI while TEST is high; the first bit of a load
//     ends in bit 4 (open), then bit 3 (force), bit 2 (sense), bits 1:0 (select code);
//   - cleared, asynchronously, while TEST is low;
//   - SDO = bit 4; OPEN = TEST and open; FORCE = TEST and open and force; with TEST and sense, one of
//     SEL_VT, SEL_VFB, SEL_VBN, SEL_VA (codes 0, 1, 2, 3) is high, none otherwise; every output low
//     while TEST is low.
// Every output is compared with the model on every SCK edge and after every TEST change, with !==, so an
// unknown (X or Z) output never matches. A monitor fails any output that rises while TEST is not high,
// even for no time at all (in the gates such a rise is a pulse on the block that the output drives).
// Prints each mismatch (FAIL ...) and, last, "LOGIC bench=testreg_tb failures=N checks=M".
`timescale 1ns/1ps

module testreg_tb;

    // ---- Legal stimulus -------------------------------------------------------------------------
    // A tester drives the register as follows, and the bench keeps to it (SCK period 100 ns):
    //   - SDI changes only away from the rising SCK edge: it takes the bit 30 ns before the edge and may
    //     change (to a random bit or to X, an undriven pin) from 20 ns after it; while TEST is low it is
    //     anything, X included, at the edge too.
    //   - TEST rises (the clear is released) with SCK steady and at least 45 ns before the next rising
    //     SCK edge (recovery): with SCK low 45 ns before the edge, or with SCK high 75 ns before it.
    //   - TEST falls (the clear is asserted) at any time. The clear is asynchronous and overrides the
    //     clock, so one settled result holds wherever the fall lands: the register is cleared and every
    //     output is low. A tester drops TEST with SCK low; the near-edge placements are 1 ns after SCK
    //     falls, 1 ns before SCK rises (that rise then comes with TEST low and shifts nothing), on the
    //     rising edge itself, 1 ns after it (the bit went in, then is cleared) and with SCK high.
    //   - SCK may keep toggling while TEST is low; nothing is shifted.
    // Not legal, so never applied: SDI changing on the rising SCK edge (setup and hold), TEST rising on
    // or just before a rising SCK edge (recovery and removal), an unknown SDI at a rising edge with TEST
    // high (the tester drives every bit it loads).

    // ---- Device under test ----------------------------------------------------------------------
    logic TEST, SCK, SDI;
    wire  SDO, OPEN, FORCE, SEL_VT, SEL_VFB, SEL_VBN, SEL_VA;

    testreg dut (.TEST(TEST), .SCK(SCK), .SDI(SDI), .SDO(SDO), .OPEN(OPEN), .FORCE(FORCE),
                 .SEL_VT(SEL_VT), .SEL_VFB(SEL_VFB), .SEL_VBN(SEL_VBN), .SEL_VA(SEL_VA));

    // outputs in one vector, bit 6 first: SDO OPEN FORCE SEL_VT SEL_VFB SEL_VBN SEL_VA
    wire [6:0] outs = {SDO, OPEN, FORCE, SEL_VT, SEL_VFB, SEL_VBN, SEL_VA};

    // ---- Reference model ------------------------------------------------------------------------
    bit [4:0] m;    // the five bits as the model holds them; m[4] is the first bit of a load
    bit       mt;   // TEST as the bench last set it

    // The documented outputs for TEST t and bits b, in the order of outs.
    function automatic bit [6:0] model_out(input bit t, input bit [4:0] b);
        bit       open_on, force_on, sense_on;
        bit [3:0] onehot;   // bit k high for select code k: VT 0, VFB 1, VBN 2, VA 3
        if (!t) return 7'b0000000;
        open_on  = b[4];
        force_on = b[4] && b[3];
        sense_on = b[2];
        onehot   = sense_on ? (4'b0001 << b[1:0]) : 4'b0000;
        return {b[4], open_on, force_on, onehot[0], onehot[1], onehot[2], onehot[3]};
    endfunction

    // A rising SCK edge as the model sees it: a shift only with TEST high.
    task automatic model_rise(input logic d);
        if (mt) begin
            if ($isunknown(d)) begin
                $display("LOGIC ERROR bench drove an unknown SDI into a shift at %t", $realtime);
                $fatal(1);
            end
            m = {m[3:0], d};
        end
    endtask

    task automatic model_test(input bit t);
        mt = t;
        if (!t) m = 5'b00000;
    endtask

    // ---- Checks ---------------------------------------------------------------------------------
    int failures = 0;
    int checks   = 0;

    `include "testreg_outputs.svh"   // out_name(k): the name of output bit k of {SDO ... SEL_VA}

    // Every output against the model's value now.
    task automatic check(input string where);
        logic [6:0] got;
        bit   [6:0] want;
        string      bad;
        got  = outs;
        want = model_out(mt, m);
        checks += 1;
        if (got !== want) begin
            failures += 1;
            bad = "";
            for (int k = 6; k >= 0; k--) if (got[k] !== want[k]) bad = {bad, " ", out_name(k)};
            $display("FAIL %t %s: TEST=%b bits=%b outputs %b expected %b ",
                     $realtime, where, mt, m, got, want,
                     "(SDO OPEN FORCE SEL_VT SEL_VFB SEL_VBN SEL_VA), wrong:%s", bad);
        end
    endtask

    // No output may rise while TEST is not high (a rise to X counts), not even for no time.
    for (genvar k = 0; k < 7; k++) begin : rise_monitor
        always @(posedge outs[k]) begin
            if (TEST !== 1'b1) begin
                failures += 1;
                $display("FAIL %t %s rose to %b while TEST=%b", $realtime, out_name(k), outs[k], TEST);
            end
        end
    end

    // ---- SCK cycle ------------------------------------------------------------------------------
    // One SCK period of 100 ns from the falling edge: SDI takes d at 20 ns, SCK rises at 50 ns, SDI is
    // held to 70 ns and then held, made unknown or given a random bit (after = 0, 1, 2). ev places at
    // most one TEST change in the period (positions below). sdo_before_rise is SDO at 40 ns.
    localparam int NONE          = 0;
    localparam int F_AFTER_FALL  = 1;   // TEST falls 1 ns after SCK falls
    localparam int F_LOW         = 2;   // TEST falls with SCK low (10 ns), the tester's usual order
    localparam int F_BEFORE_RISE = 3;   // TEST falls 1 ns before SCK rises
    localparam int F_AT_RISE     = 4;   // TEST falls on the rising SCK edge
    localparam int F_AFTER_RISE  = 5;   // TEST falls 1 ns after SCK rises
    localparam int F_HIGH        = 6;   // TEST falls with SCK high (75 ns)
    localparam int R_LOW         = 7;   // TEST rises with SCK low, 45 ns before the rising edge
    localparam int R_HIGH        = 8;   // TEST rises with SCK high, 75 ns before the next rising edge

    int       seed = 20261221;   // fixed seed of every random choice
    realtime  t0;
    logic     sdo_before_rise;
    int       fall_seen [1:6];   // TEST falls exercised at each position
    bit       value_seen [0:31]; // register values checked with TEST high

    task automatic wait_until(input real t);
        if (t0 + t > $realtime) #(t0 + t - $realtime);
    endtask

    task automatic test_fall(input int pos, input string where);
        TEST = 1'b0;
        model_test(0);
        fall_seen[pos] += 1;
        #0.5 check(where);
    endtask

    task automatic test_rise(input string where);
        TEST = 1'b1;
        model_test(1);
        #0.5 check(where);
    endtask

    task automatic cycle(input logic d, input int ev, input int after);
        t0 = $realtime;
        if (SCK !== 1'b0) begin
            SCK = 1'b0;
            #0.5 check("SCK fall");
        end
        wait_until(1);
        if (ev == F_AFTER_FALL) test_fall(ev, "TEST fall 1 ns after SCK fall");
        wait_until(5);
        if (ev == R_LOW) test_rise("TEST rise, SCK low");
        wait_until(10);
        if (ev == F_LOW) test_fall(ev, "TEST fall, SCK low");
        wait_until(20);
        SDI = d;
        wait_until(40);
        sdo_before_rise = SDO;
        wait_until(49);
        if (ev == F_BEFORE_RISE) test_fall(ev, "TEST fall 1 ns before SCK rise");
        wait_until(50);
        if (ev == F_AT_RISE) begin
            TEST = 1'b0;
            SCK  = 1'b1;
            model_test(0);
            fall_seen[ev] += 1;
            #0.5 check("TEST fall on SCK rise");
        end else begin
            SCK = 1'b1;
            model_rise(d);
            #0.5 check("SCK rise");
            if (mt) value_seen[m] = 1;
        end
        wait_until(51);
        if (ev == F_AFTER_RISE) test_fall(ev, "TEST fall 1 ns after SCK rise");
        wait_until(70);
        if (after == 1)      SDI = 1'bx;
        else if (after == 2) SDI = $random(seed) & 1;
        wait_until(75);
        if (ev == F_HIGH) test_fall(ev, "TEST fall, SCK high");
        if (ev == R_HIGH) test_rise("TEST rise, SCK high");
        wait_until(100);
    endtask

    // A period with TEST low: SCK still toggles, SDI is a random bit or unknown, at the edge too.
    task automatic idle_cycle();
        int r;
        r = $random(seed) & 3;
        cycle(r == 0 ? 1'bx : r[0], NONE, 1 + (r & 1));
    endtask

    // The register as loaded must hold v: the model (a bench check) and every output.
    task automatic check_value(input bit [4:0] v, input string where);
        bit [6:0] want;
        if (m !== v || !mt) begin
            $display("LOGIC ERROR bench: model holds %b with TEST=%b, expected %b at %t",
                     m, mt, v, $realtime);
            $fatal(1);
        end
        want = model_out(1'b1, v);
        checks += 1;
        if (outs !== want) begin
            failures += 1;
            $display("FAIL %t %s: loaded %b, outputs %b expected %b ", $realtime, where, v, outs, want,
                     "(SDO OPEN FORCE SEL_VT SEL_VFB SEL_VBN SEL_VA)");
        end
    endtask

    // ---- Sequences ------------------------------------------------------------------------------
    localparam int N_RANDOM = 20000;   // random SCK periods

    int        n, r, k, pos, pi;
    bit [4:0]  v, w, pat;
    bit [4:0]  readback;

    initial begin
        $timeformat(-9, 1, " ns", 10);
        for (int i = 1; i <= 6; i++) fall_seen[i] = 0;
        for (int i = 0; i < 32; i++) value_seen[i] = 0;
        TEST = 1'bx; SCK = 1'bx; SDI = 1'bx;   // nothing driven at time 0 (the reset bench judges this)
        #1;
        TEST = 1'b0; SCK = 1'b0; SDI = 1'b0;
        model_test(0);
        #0.5 check("TEST low after start");
        #8.5;

        // ---- directed: idle with TEST low, SCK toggling, SDI random or unknown ------------------
        for (n = 0; n < 8; n++) idle_cycle();

        // ---- directed: every value (every select) loaded, read back through SDO, cleared --------
        for (int iv = 0; iv < 32; iv++) begin
            v = iv[4:0];
            if (iv % 2 == 0) begin
                cycle(v[4], R_LOW, 0);              // TEST rises 45 ns before the first bit's edge
                for (k = 3; k >= 0; k--) cycle(v[k], NONE, iv % 3);
            end else begin
                cycle(1'bx, R_HIGH, 0);             // the edge comes with TEST low; TEST rises after it
                for (k = 4; k >= 0; k--) cycle(v[k], NONE, iv % 3);
            end
            check_value(v, $sformatf("value %b loaded", v));
            // read back: SDO before each of five more edges gives bits 4 to 0; the complement goes in
            readback = 0;
            for (k = 4; k >= 0; k--) begin
                cycle(~v[k], NONE, 0);
                readback[k] = sdo_before_rise;
            end
            checks += 1;
            if (readback !== v) begin
                failures += 1;
                $display("FAIL %t read back %b after loading %b", $realtime, readback, v);
            end
            check_value(~v, $sformatf("complement of %b shifted in during the read-back", v));
            pos = 1 + iv % 6;                       // every fall position in turn
            cycle(1'b0, pos, 1);
            idle_cycle();
        end

        // ---- directed: TEST falls after 0 to 4 bits, at every position --------------------------
        for (pi = 0; pi < 4; pi++) begin
            for (k = 0; k <= 4; k++) begin
                for (pos = 1; pos <= 6; pos++) begin
                    case (pi)
                        0: pat = 5'b11111;
                        1: pat = 5'b11011;                // open and force: FORCE high before the fall
                        2: pat = 5'b10110;
                        default: pat = $random(seed);
                    endcase
                    cycle(1'b0, R_HIGH, 0);
                    for (int j = 0; j < k; j++) cycle(pat[4 - j], NONE, 2);
                    cycle(pat[4 - k], pos, 2);
                    idle_cycle();
                    idle_cycle();
                    // a fresh load must hold only its own bits
                    w = $random(seed);
                    cycle(w[4], R_LOW, 0);
                    for (int j = 3; j >= 0; j--) cycle(w[j], NONE, 1);
                    check_value(w, $sformatf("load of %b after a fall at position %0d after %0d bits of %b",
                                             w, pos, k, pat));
                    cycle(1'b0, F_LOW, 0);
                end
            end
        end

        // ---- random: bits, SDI after the hold, TEST falls and rises where legal -----------------
        for (n = 0; n < N_RANDOM; n++) begin
            r = $random(seed);
            if (mt) begin
                if ((r & 63) == 0) cycle(r[8], 1 + ((r >>> 9) & 32'h7fff) % 6, ((r >>> 6) & 3) % 3);
                else               cycle(r[8], NONE, ((r >>> 6) & 3) % 3);
            end else begin
                case ((r >>> 10) & 3)
                    0:       cycle(r[8], R_LOW, 0);
                    1:       cycle(1'bx, R_HIGH, 0);
                    default: idle_cycle();
                endcase
            end
        end
        if (mt) cycle(1'b0, F_LOW, 0);
        cycle(1'bx, NONE, 1);

        // ---- coverage of the sequences: a hole is a failure -------------------------------------
        for (int i = 0; i < 32; i++) begin
            if (!value_seen[i]) begin
                failures += 1;
                $display("FAIL coverage: register value %b never checked with TEST high", i[4:0]);
            end
        end
        for (int i = 1; i <= 6; i++) begin
            if (fall_seen[i] < 10) begin
                failures += 1;
                $display("FAIL coverage: TEST fall at position %0d applied %0d times", i, fall_seen[i]);
            end
        end
        $display("LOGIC coverage falls after-fall=%0d low=%0d before-rise=%0d ",
                 fall_seen[1], fall_seen[2], fall_seen[3],
                 "at-rise=%0d after-rise=%0d high=%0d", fall_seen[4], fall_seen[5], fall_seen[6]);
        $display("LOGIC bench=testreg_tb failures=%0d checks=%0d", failures, checks);
        $finish;
    end

    // ---- Watchdog in simulated time: a hang ends without the final line -------------------------
    initial begin
        #20ms;
        $display("LOGIC ERROR watchdog: the sequences did not end within 20 ms of simulated time");
        $fatal(1);
    end

endmodule
