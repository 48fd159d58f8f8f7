// goomix_ctrl: enable sequencing of the goomix channel.
// en_req is asynchronous and reaches en, the channel's EN, through a two-flop synchroniser. Once en is
// high, a cycle counter raises ready 40 clocks (4 us at 10 MHz) later, when the channel's output has
// settled. Whenever en falls, ready falls on the same edge and the count restarts from zero on the next
// enable, and rst_n clears every register at once.
module goomix_ctrl #(
    parameter int WAKE_CYCLES = 40
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en_req,
    output logic en,
    output logic ready
);

    localparam int COUNT_BITS = $clog2(WAKE_CYCLES);

    logic                  en_meta;
    logic [COUNT_BITS-1:0] count;

    // synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en      <= 1'b0;
        end else begin
            en_meta <= en_req;
            en      <= en_meta;
        end
    end

    // wake count
    // Both registers look at en_meta, the value en takes on this edge, so that ready drops on the same
    // edge as en and is never high for a clock with en low.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            ready <= 1'b0;
        end else if (!en_meta) begin
            count <= '0;
            ready <= 1'b0;
        end else if (en && !ready) begin
            if (count == COUNT_BITS'(WAKE_CYCLES - 1))
                ready <= 1'b1;
            else
                count <= count + 1'b1;
        end
    end

endmodule
