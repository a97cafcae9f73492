// Engine outputs after reset and ten events counted after it, for one way of driving rst_n.
`timescale 1ps / 1fs

module reset_tb;
    localparam int OUTPUTS = 6;
    localparam int EVENTS = 10;
    localparam int READ_CYCLES = 1 + 33 * 16 + 16;
    // seven ones in q, so every event goes to bin 7
    localparam logic [30:0] Q_CODE_7 = 31'h7f;

    logic        clk = 1'b0;
    // Declared low, so it holds 0 from time zero with no event; the cases that need an edge
    // move it away at time zero.
    logic        rst_n = 1'b0;
    logic        stop = 1'b0;
    logic        count_en = 1'b0;
    logic        shift_en = 1'b0;
    logic [30:0] q = '0;
    logic        sdo;
    logic [4:0]  code;

    tdc_cde engine (.clk, .rst_n, .q, .stop, .count_en, .shift_en, .sdo, .code);

    always #5000 clk = ~clk;

    // how rst_n reaches its low level
    //   falling       from 1, at 1 ns
    //   from_unknown  from X, at 1 ns
    //   stop_pulse    low from time zero, with one stop pulse during reset
    //   no_edge       low from time zero and nothing else, so the stop-domain toggle never resets
    string mode;

    initial begin : drive_reset
        if (!$value$plusargs("case=%s", mode))
            $fatal(1, "reset_tb: no +case=NAME");
        if (mode == "falling") begin
            rst_n = 1'b1;
            #1000 rst_n = 1'b0;
        end else if (mode == "from_unknown") begin
            rst_n = 1'bx;
            #1000 rst_n = 1'b0;
        end else if (mode != "stop_pulse" && mode != "no_edge") begin
            $fatal(1, "reset_tb: unknown case %s", mode);
        end
    end

    function automatic logic [OUTPUTS-1:0] unknown(input logic [OUTPUTS-1:0] outputs);
        logic [OUTPUTS-1:0] flags;
        for (int k = 0; k < OUTPUTS; k++)
            flags[k] = $isunknown(outputs[k]);
        return flags;
    endfunction

    initial begin : check
        logic [OUTPUTS-1:0] held, released;
        string bits;
        int count;

        // the flops start unknown, so the outputs must come from the reset
        #1200;
        if (mode == "stop_pulse") begin
            stop = 1'b1;
            #2000 stop = 1'b0;
        end
        repeat (5) @(posedge clk);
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
        $display("unknown %s %0d", mode, count);

        // ten events 40 ns apart, then a whole read-out
        count_en = 1'b1;
        q = Q_CODE_7;
        repeat (5) @(posedge clk);
        #3300;
        repeat (EVENTS) begin
            stop = 1'b1;
            #2000 stop = 1'b0;
            #38000;
        end
        #20000 count_en = 1'b0;
        $display("code %s %0d", mode, code);
        repeat (3) @(posedge clk);
        shift_en = 1'b1;
        bits = "";
        repeat (READ_CYCLES) begin
            @(negedge clk);
            bits = {bits, sdo === 1'b1 ? "1" : sdo === 1'b0 ? "0" : "x"};
        end
        shift_en = 1'b0;
        $display("readout %s %s", mode, bits);
        $display("bench done");
        $finish;
    end
endmodule
