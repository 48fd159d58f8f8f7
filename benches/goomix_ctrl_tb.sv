// goomix_ctrl against its reference model, directed and random en_req
`timescale 1ns / 1ps

module goomix_ctrl_tb;

    localparam real PERIOD = 100.0;
    localparam int WAKE_CYCLES = 40;
    localparam int RANDOM_SEGMENTS = 1500;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en_req = 1'b0;
    logic en, ready;

    goomix_ctrl dut (.clk, .rst_n, .en_req, .en, .ready);

    always #(PERIOD / 2) clk = ~clk;

    // reference model
    // en is en_req as sampled two rising edges back, and ready is high once en has been high at the
    // last WAKE_CYCLES + 1 rising edges.
    logic sampled = 1'b0;
    logic model_en = 1'b0;
    int high_edges = 0;
    wire model_ready = model_en && high_edges > WAKE_CYCLES;

    // coverage
    int wakes_to_ready = 0;
    int drops_before_ready = 0;
    int short_enables = 0;
    int resets_in_wake = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            if (model_en && !model_ready)
                resets_in_wake++;
            sampled = 1'b0;
            model_en = 1'b0;
            high_edges = 0;
        end else begin
            if (model_en && !sampled) begin
                if (high_edges <= 2)
                    short_enables++;
                else if (high_edges <= WAKE_CYCLES)
                    drops_before_ready++;
            end
            model_en = sampled;
            sampled = en_req;
            high_edges = model_en ? high_edges + 1 : 0;
            if (high_edges == WAKE_CYCLES + 1)
                wakes_to_ready++;
        end
    end

    // comparison
    int failures = 0;
    int checks = 0;

    task automatic compare(string where);
        checks++;
        if (en !== model_en || ready !== model_ready) begin
            failures++;
            if (failures <= 20)
                $display("mismatch at %0t ns (%s): en %b ready %b, model en %b ready %b",
                         $realtime, where, en, ready, model_en, model_ready);
        end
    endtask

    always @(negedge clk) compare("cycle");

    always @(negedge rst_n) #1 compare("reset");

    // stimulus
    // Every change of en_req or rst_n lands at an offset from the clock edge, never on it, so that the
    // design and the model see the same sample.
    int seed = 1;

    task automatic idle_cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic at_offset(real offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic request(int cycles, real offset);
        at_offset(offset);
        en_req = 1'b1;
        #(cycles * PERIOD);
        en_req = 1'b0;
    endtask

    task automatic reset_pulse(real width);
        rst_n = 1'b0;
        #(width);
        rst_n = 1'b1;
    endtask

    real edge_offsets[4] = '{0.01, 1.0, 50.0, 99.99};

    task automatic directed();
        // full wakes
        for (int i = 0; i < 4; i++) begin
            request(WAKE_CYCLES + 20, edge_offsets[i]);
            idle_cycles(10);
        end

        // pulses of one and two clocks near either edge
        for (int width = 1; width <= 2; width++)
            for (int i = 0; i < 4; i++) begin
                request(width, edge_offsets[i]);
                idle_cycles(6);
            end

        // pulses shorter than a clock, across an edge and between edges
        at_offset(99.0);
        en_req = 1'b1;
        #2 en_req = 1'b0;
        idle_cycles(6);
        at_offset(20.0);
        en_req = 1'b1;
        #30 en_req = 1'b0;
        idle_cycles(6);

        // drops before ready and around the edge where ready rises
        request(15, 30.0);
        idle_cycles(5);
        for (int cycles = WAKE_CYCLES - 2; cycles <= WAKE_CYCLES + 3; cycles++) begin
            request(cycles, 40.0);
            idle_cycles(5);
        end

        // one clock low after ready
        at_offset(10.0);
        en_req = 1'b1;
        idle_cycles(WAKE_CYCLES + 5);
        #(10.0) en_req = 1'b0;
        #(PERIOD) en_req = 1'b1;
        idle_cycles(WAKE_CYCLES + 5);
        #(10.0) en_req = 1'b0;
        idle_cycles(5);

        // reset in mid-wake, released with en_req still high
        at_offset(25.0);
        en_req = 1'b1;
        idle_cycles(15);
        #(33.0) reset_pulse(3 * PERIOD + 17.0);
        idle_cycles(WAKE_CYCLES + 10);
        #(10.0) en_req = 1'b0;
        idle_cycles(5);

        // reset released just after and just before an edge
        at_offset(60.0);
        en_req = 1'b1;
        idle_cycles(20);
        #(99.0) reset_pulse(PERIOD - 97.0);
        idle_cycles(20);
        #(5.0) reset_pulse(PERIOD - 5.01);
        idle_cycles(WAKE_CYCLES + 5);
        #(10.0) en_req = 1'b0;
        idle_cycles(5);

        // reset after ready
        at_offset(70.0);
        en_req = 1'b1;
        idle_cycles(WAKE_CYCLES + 5);
        #(10.0) reset_pulse(150.0);
        idle_cycles(WAKE_CYCLES + 5);
        #(10.0) en_req = 1'b0;
        idle_cycles(5);
    endtask

    // random segments: a level held for a random number of clocks, changed at a random offset
    task automatic random_segments();
        int kind, cycles;
        real offset;
        for (int i = 0; i < RANDOM_SEGMENTS; i++) begin
            kind = $urandom_range(0, 9);
            case (kind)
                0, 1:    cycles = $urandom_range(1, 2);
                2, 3:    cycles = $urandom_range(3, WAKE_CYCLES - 3);
                4, 5:    cycles = $urandom_range(WAKE_CYCLES - 2, WAKE_CYCLES + 3);
                default: cycles = $urandom_range(WAKE_CYCLES + 4, 3 * WAKE_CYCLES);
            endcase
            offset = $urandom_range(1, 9999) / 100.0;
            at_offset(offset);
            if ($urandom_range(0, 24) == 0) begin
                reset_pulse($urandom_range(1, 300) + 0.505);
                continue;
            end
            en_req = ~en_req;
            if (cycles > 1)
                idle_cycles(cycles - 1);
        end
        #(10.0) en_req = 1'b0;
        idle_cycles(5);
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "no +seed given");
        void'($urandom(seed));

        #(2.5 * PERIOD + 13.0) rst_n = 1'b1;
        idle_cycles(3);
        directed();
        random_segments();

        // a case that never happened is a failure, not a pass
        if (wakes_to_ready == 0 || drops_before_ready == 0 || short_enables == 0 || resets_in_wake == 0) begin
            $display("a directed case never happened");
            failures++;
        end

        $display("checks = %0d", checks);
        $display("wakes_to_ready = %0d", wakes_to_ready);
        $display("drops_before_ready = %0d", drops_before_ready);
        $display("short_enables = %0d", short_enables);
        $display("resets_in_wake = %0d", resets_in_wake);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
