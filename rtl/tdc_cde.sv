// Code-density engine of anktdc. It counts each conversion of the macro into one of 32 code
// bins, or into a reject counter when stop came after start fell, for production test.
// A toggle clocked by stop marks each conversion. Once its change has passed a two-flop
// synchroniser into clk, q is registered and its ones make the code. With count_en low and
// shift_en high the bins and the reject count leave on sdo as one chain behind a start bit.
module tdc_cde (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [30:0] q,
    input  logic        stop,
    input  logic        count_en,
    input  logic        shift_en,
    output logic        sdo,
    output logic [4:0]  code
);
    localparam int BINS = 32;
    localparam int WIDTH = 16;
    localparam int REJECT = BINS;

    // conversion marker, stop domain
    logic event_toggle;

    always_ff @(posedge stop or negedge rst_n)
        if (!rst_n)
            event_toggle <= 1'b0;
        else
            event_toggle <= ~event_toggle;

    // synchronisers into clk
    // toggle_sync[2] is the previous synchronised value, so a change is one event.
    logic [2:0] toggle_sync;
    logic [1:0] count_sync, shift_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            toggle_sync <= '0;
            count_sync <= '0;
            shift_sync <= '0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], event_toggle};
            count_sync <= {count_sync[0], count_en};
            shift_sync <= {shift_sync[0], shift_en};
        end

    logic event_seen, counting, shift_mode, shifting;

    assign event_seen = toggle_sync[2] ^ toggle_sync[1];
    assign counting = count_sync[1];
    assign shift_mode = shift_sync[1] & ~count_sync[1];

    // q register
    // q is taken 20 ns to 30 ns after the toggle, long after it settled and about 10 ns before
    // the next stop can move it, so it needs no synchroniser of its own.
    logic [30:0] sample;
    logic        sample_valid;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sample <= '0;
            sample_valid <= 1'b0;
        end else begin
            sample_valid <= event_seen & counting & ~shifting;
            if (event_seen)
                sample <= q;
        end

    // code and reject test
    logic       reject;
    logic [4:0] sample_code;

    assign reject = ~sample[0] & |sample[30:1];

    always_comb begin
        sample_code = '0;
        for (int k = 0; k < 31; k++)
            sample_code = sample_code + 5'(sample[k]);
    end

    // bins 0 to 31, then the reject count
    // Element 0 is the most significant end of the chain, so bin 0 leaves first.
    logic [0:BINS][WIDTH-1:0] counts;
    logic [WIDTH-1:0]         selected, incremented;

    assign selected = reject ? counts[REJECT] : counts[sample_code];
    assign incremented = &selected ? selected : selected + 1'b1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            counts <= '0;
            code <= '0;
        end else if (shifting) begin
            counts <= counts << 1;
        end else if (sample_valid) begin
            if (reject) begin
                counts[REJECT] <= incremented;
            end else begin
                for (int k = 0; k < BINS; k++)
                    if (sample_code == 5'(k))
                        counts[k] <= incremented;
                code <= sample_code;
            end
        end

    // serial read-out
    // No event is registered once counting has stopped, and one registered just before lands
    // its increment on the clock that sends the start bit, so the chain shifts only from the
    // next clock and never loses or splits a count.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            shifting <= 1'b0;
            sdo <= 1'b0;
        end else if (!shift_mode) begin
            shifting <= 1'b0;
            sdo <= 1'b0;
        end else if (!shifting) begin
            shifting <= 1'b1;
            sdo <= 1'b1;
        end else begin
            sdo <= counts[0][WIDTH-1];
        end
endmodule
