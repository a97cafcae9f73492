// Staircase of the macro model: one conversion every 10 ns, stop stepped across the range
`timescale 1ps / 1fs

module model_tb;
    logic start = 0, stop = 0, clk = 0, rst_n = 0;
    logic ovr_en = 0;
    logic [1:0] ovr_code = 2'b10;
    logic [30:0] q;
    logic [1:0] cls;
    logic stop_out;

    tdc_model dut (
        .start(start), .stop(stop), .clk(clk), .rst_n(rst_n), .ovr_en(ovr_en), .ovr_code(ovr_code),
        .q(q), .cls(cls), .stop_out(stop_out)
    );

    always #5000 clk = ~clk;

    function automatic bit thermometer(input logic [30:0] bits);
        int ones = $countones(bits);
        return bits == (31'(1) << ones) - 1;
    endfunction

    // start at 0, stop at skew; q is read 1.0 ns after the later of the two
    task automatic convert(input real skew, output int code, output bit bubble);
        real lead = skew < 0 ? -skew : 0.0;
        fork
            begin #(lead) start = 1; #4000 start = 0; end
            begin #(lead + skew) stop = 1; #2000 stop = 0; end
        join_none
        #(lead + (skew > 0 ? skew : 0.0) + 1000);
        code = $countones(q);
        bubble = $isunknown(q) || !thermometer(q);
        #(10000 - (skew > 0 ? skew : 0.0) - 1000);
    endtask

    initial begin
        real first, last, step;
        string path;
        int fd, code, bubbles, steps, forced;
        bit bubble;

        if (!($value$plusargs("first=%f", first) && $value$plusargs("last=%f", last)
              && $value$plusargs("step=%f", step) && $value$plusargs("out=%s", path)))
            $fatal(1, "model_tb: needs +first= +last= +step= (ps) and +out=FILE");
        if ($value$plusargs("ovr_code=%d", forced)) begin
            if (forced < 0 || forced > 3)
                $fatal(1, "model_tb: +ovr_code=%0d is not a class code", forced);
            ovr_en = 1;
            ovr_code = 2'(forced);
        end
        fd = $fopen(path, "w");
        if (fd == 0)
            $fatal(1, "model_tb: cannot write %s", path);

        // reset, class capture
        #20000 @(posedge clk) rst_n = 1;
        repeat (6) @(posedge clk);
        #500;

        // the first edge after idle is left out, as in the sweep
        convert(640.0, code, bubble);

        bubbles = 0;
        steps = 0;
        for (real skew = first; skew <= last + step / 2; skew += step) begin
            convert(skew, code, bubble);
            $fdisplay(fd, "%.3f %0d", skew, code);
            bubbles += bubble;
            steps++;
        end
        $fclose(fd);
        $display("steps %0d bubbles %0d class %b", steps, bubbles, cls);
        $display("bench done");
        $finish;
    end
endmodule
