// Engine outputs after reset, with every input at a known level.
`timescale 1ps / 1fs

module reset_tb;
    localparam int OUTPUTS = 6;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        stop = 1'b0;
    logic        count_en = 1'b0;
    logic        shift_en = 1'b0;
    logic [30:0] q = '0;
    logic        sdo;
    logic [4:0]  code;

    tdc_cde engine (.clk, .rst_n, .q, .stop, .count_en, .shift_en, .sdo, .code);

    always #5000 clk = ~clk;

    function automatic logic [OUTPUTS-1:0] unknown(input logic [OUTPUTS-1:0] outputs);
        logic [OUTPUTS-1:0] flags;
        for (int k = 0; k < OUTPUTS; k++)
            flags[k] = $isunknown(outputs[k]);
        return flags;
    endfunction

    initial begin : check
        logic [OUTPUTS-1:0] held, released;
        int count;

        // the flops start unknown, so the outputs must come from the reset
        #1000 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #2000 held = unknown({sdo, code});

        // release 1 ns after a rising edge, as the SoC's reset synchroniser does
        @(posedge clk);
        #1000 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #2000 released = unknown({sdo, code});

        $display("unknown in reset: sdo %b code %b; after release: sdo %b code %b", held[5], held[4:0],
                 released[5], released[4:0]);
        // summed bit by bit: Icarus 13 miscounts $countones of an expression
        count = 0;
        for (int k = 0; k < OUTPUTS; k++)
            count += held[k] | released[k];
        $display("unknown_outputs = %0d", count);
        $display("bench done");
        $finish;
    end
endmodule
