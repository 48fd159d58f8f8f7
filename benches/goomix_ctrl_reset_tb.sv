// goomix_ctrl reset test: no output may be X or Z once rst_n is low
`timescale 1ns / 1ps

module goomix_ctrl_reset_tb;

    localparam real PERIOD = 100.0;
    localparam int WAKE_CYCLES = 40;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n = 1'b1;
    logic en_req = 1'b0;
    logic en, ready;

    goomix_ctrl dut (.clk, .rst_n, .en_req, .en, .ready);

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    int unknown_outputs = 0;
    int failures = 0;
    int checks = 0;

    task automatic check(string where, logic expect_en, logic expect_ready);
        checks++;
        if ($isunknown(en)) begin
            unknown_outputs++;
            $display("en is %b at %0t ns (%s)", en, $realtime, where);
        end
        if ($isunknown(ready)) begin
            unknown_outputs++;
            $display("ready is %b at %0t ns (%s)", ready, $realtime, where);
        end
        if (!$isunknown({en, ready}) && (en !== expect_en || ready !== expect_ready)) begin
            failures++;
            $display("en %b ready %b at %0t ns (%s), expected %b %b",
                     en, ready, $realtime, where, expect_en, expect_ready);
        end
    endtask

    initial begin
        // power-up with no clock, then reset alone
        #(3.0);
        rst_n = 1'b0;
        #(1.0) check("reset without a clock", 1'b0, 1'b0);

        // clock running and en_req high, reset held
        en_req = 1'b1;
        clock_on = 1'b1;
        repeat (5) begin
            @(negedge clk);
            check("reset held with en_req high", 1'b0, 1'b0);
        end

        // release between edges, then a whole wake
        #(13.0) rst_n = 1'b1;
        for (int cycle = 1; cycle <= WAKE_CYCLES + 8; cycle++) begin
            @(negedge clk);
            check("wake after reset", cycle >= 2, cycle >= WAKE_CYCLES + 2);
        end

        // reset again in mid-wake with the clock stopped
        en_req = 1'b0;
        repeat (5) @(negedge clk);
        en_req = 1'b1;
        repeat (20) @(negedge clk);
        clock_on = 1'b0;
        #(7.0) rst_n = 1'b0;
        #(1.0) check("reset in mid-wake, clock stopped", 1'b0, 1'b0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
