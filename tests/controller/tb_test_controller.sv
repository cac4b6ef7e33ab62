// Self-checking testbench for test_controller, with the analog loop as a delay line

`timescale 1ps / 1ps

module tb_test_controller;

    localparam time PERIOD = 4000;
    localparam int SCAN_BITS = 25;
    localparam int DONE_TIMEOUT = 400;
    localparam int STEP_CYCLES = 5;
    localparam int PATTERN_BITS = 254;

    typedef enum {CORRECT, STUCK_LOW, STUCK_HIGH, INVERTED} loop_t;

    logic clk = 1'b0;
    logic rst_n;
    logic test_en = 1'b0;
    logic shift = 1'b0;
    logic slice;
    wire inj_p, inj_n, scan_out, done;

    loop_t loop_mode = CORRECT;
    int loop_latency = 0;
    logic [2:0] line = '0;
    wire light, returned;

    bit watching = 1'b0;
    int unknown_cycles = 0;
    int passed = 0;
    int failed = 0;

    test_controller dut (
        .clk(clk),
        .rst_n(rst_n),
        .test_en(test_en),
        .slice(slice),
        .shift(shift),
        .inj_p(inj_p),
        .inj_n(inj_n),
        .scan_out(scan_out),
        .done(done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Analog loop model
    // A balanced injector (both switches on) reads as dark.
    assign light = inj_p & ~inj_n;
    always @(posedge clk) line <= {line[1:0], light};
    assign returned = (loop_latency == 0) ? light : line[loop_latency-1];

    always_comb
        case (loop_mode)
            STUCK_LOW: slice = 1'b0;
            STUCK_HIGH: slice = 1'b1;
            INVERTED: slice = ~returned;
            default: slice = returned;
        endcase

    // Icarus 13 gives a wrong $isunknown on a concatenation of nets, so we test the XOR reduction.
    function automatic bit unknown(input logic [SCAN_BITS-1:0] value);
        return (^value) === 1'bx;
    endfunction

    // Outputs are never x or z once reset has been applied
    always @(negedge clk)
        if (watching && unknown({inj_p, inj_n, scan_out, done}))
            unknown_cycles++;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) passed++;
        else failed++;
        $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
    endtask

    task automatic go_idle();
        @(negedge clk);
        test_en = 1'b0;
        shift = 1'b0;
        repeat (6) @(negedge clk);
    endtask

    // Tester side: sample scan_out at the falling edge, shift on the rising one.
    // A full read rotates the register back to where it started.
    task automatic read_scan(output logic [SCAN_BITS-1:0] word);
        for (int i = SCAN_BITS - 1; i >= 0; i--) begin
            @(negedge clk);
            word[i] = scan_out;
            shift = 1'b1;
        end
        @(negedge clk);
        shift = 1'b0;
    endtask

    task automatic wait_done(output bit seen, output int cycles);
        seen = 1'b0;
        cycles = 0;
        while (!seen && cycles < DONE_TIMEOUT) begin
            @(negedge clk);
            cycles++;
            seen = (done === 1'b1);
        end
    endtask

    task automatic run_case(input string name, input loop_t mode, input int latency);
        logic [SCAN_BITS-1:0] first, second;
        logic [7:0] errors, bits, ones;
        logic sign_error;
        bit seen, ok;
        int cycles;
        string detail;

        go_idle();
        loop_mode = mode;
        loop_latency = latency;
        test_en = 1'b1;
        wait_done(seen, cycles);
        if (!seen) begin
            report(name, 1'b0, $sformatf("done not raised within %0d cycles", DONE_TIMEOUT));
            return;
        end

        read_scan(first);
        read_scan(second);
        {errors, bits, ones, sign_error} = first;
        detail = $sformatf("errors %0d, bits %0d, ones %0d, sign_error %0d, done after %0d cycles",
                           errors, bits, ones, sign_error, cycles);

        ok = !unknown(first) && first === second && bits == 127;
        case (mode)
            CORRECT: ok &= errors == 0 && ones == 64 && sign_error == 1'b0;
            STUCK_LOW: ok &= errors >= 63 && ones == 0 && sign_error == 1'b1;
            STUCK_HIGH: ok &= errors >= 63 && ones == 127 && sign_error == 1'b0;
            INVERTED: ok &= errors == 127 && ones == 63 && sign_error == 1'b1;
        endcase
        if (first !== second) detail = {detail, ", second read differs"};
        report(name, ok, detail);
    endtask

    // Pins seen from outside: idle split, 5-cycle step, then PRBS7 and its complement
    task automatic check_pattern();
        logic [PATTERN_BITS-1:0] sent;
        int step_cycles, ones, ok;
        string detail;

        go_idle();
        loop_mode = CORRECT;
        loop_latency = 1;
        ok = (inj_p === 1'b1 && inj_n === 1'b1);
        detail = ok ? "" : "idle is not split, ";

        test_en = 1'b1;
        for (int i = 0; i < 10 && inj_n !== 1'b0; i++) @(negedge clk);
        step_cycles = 0;
        while (inj_p === 1'b1 && inj_n === 1'b0 && step_cycles < 20) begin
            step_cycles++;
            @(negedge clk);
        end
        for (int i = 0; i < PATTERN_BITS; i++) begin
            if (inj_n !== ~inj_p) ok = 0;
            sent[i] = inj_p;
            @(negedge clk);
        end

        ones = 0;
        for (int i = 0; i < PATTERN_BITS; i++) begin
            if (i >= 7 && sent[i] !== (sent[i-6] ^ sent[i-7])) ok = 0;
            if (i >= 127 && sent[i] !== sent[i-127]) ok = 0;
            if (i < 127) ones += sent[i];
        end
        if (ones != 64) ok = 0;
        if (step_cycles != STEP_CYCLES) ok = 0;
        detail = {detail, $sformatf("step %0d cycles, %0d ones in 127 bits",
                                    step_cycles, ones)};
        report("pattern", ok, detail);
    endtask

    task automatic check_abort();
        bit ok;
        go_idle();
        loop_mode = CORRECT;
        loop_latency = 0;
        test_en = 1'b1;
        repeat (60) @(negedge clk);
        test_en = 1'b0;
        repeat (4) @(negedge clk);
        ok = inj_p === 1'b1 && inj_n === 1'b1 && done === 1'b0 && scan_out === 1'b0;
        report("abort", ok, $sformatf("after test_en falls: inj_p %b, inj_n %b, done %b, scan_out %b",
                                      inj_p, inj_n, done, scan_out));
    endtask

    initial begin
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        watching = 1'b1;
        report("reset", !unknown({inj_p, inj_n, scan_out, done})
                        && {inj_p, inj_n, scan_out, done} === 4'b1100,
               $sformatf("inj_p %b, inj_n %b, scan_out %b, done %b", inj_p, inj_n, scan_out, done));
        rst_n = 1'b1;

        check_pattern();
        for (int latency = 0; latency < 4; latency++)
            run_case($sformatf("correct, latency %0d", latency), CORRECT, latency);
        run_case("stuck low", STUCK_LOW, 1);
        run_case("stuck high", STUCK_HIGH, 1);
        for (int latency = 0; latency < 4; latency++)
            run_case($sformatf("inverted, latency %0d", latency), INVERTED, latency);
        check_abort();
        run_case("correct after abort, latency 2", CORRECT, 2);

        report("no x or z after reset", unknown_cycles == 0,
               $sformatf("%0d cycles with an unknown output", unknown_cycles));

        // Run under vvp -N, where $stop exits with status 1; level 0 keeps the summary last.
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $stop(0);
        $finish(0);
    end

endmodule
