// goomix_ctrl: enable sequencing of the goomix channel.
// en_req is asynchronous and reaches en, the channel's EN, through a two-flop synchroniser. Once en is
// high, a cycle counter sets a flag 40 clocks (4 us at 10 MHz) later, when the channel's output has
// settled, and ready is that flag gated by en. When en falls, ready falls with it, and the flag and the
// count clear on the next edge, so the count restarts from zero on the next enable.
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
    logic                  settled;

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
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count   <= '0;
            settled <= 1'b0;
        end else if (!en) begin
            count   <= '0;
            settled <= 1'b0;
        end else if (!settled) begin
            if (count == COUNT_BITS'(WAKE_CYCLES - 1))
                settled <= 1'b1;
            else
                count <= count + 1'b1;
        end
    end

    // The first stage drives nothing but the second, so ready takes en instead of looking ahead at
    // en_meta. It can show a short runt after an edge where en and settled change together, which
    // logic on clk never samples.
    assign ready = settled & en;

endmodule
