// Engine driven by the macro model, from a command file that benches/engine.py writes.
`timescale 1fs / 1fs

module engine_tb;
    localparam longint HALF_CLOCK = 5_000_000;
    localparam longint STOP_HIGH = 2_000_000;
    localparam longint CODE_FROM = 30_200_000;
    localparam longint CODE_BY = 40_600_000;
    localparam int     IDLE_CYCLES = 5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        stop = 1'b0;
    logic        count_en = 1'b0;
    logic        shift_en = 1'b0;
    logic [30:0] q;
    logic [1:0]  cls;
    logic        stop_out;
    logic        sdo;
    logic [4:0]  code;

    tdc_model macro (
        .start, .stop, .clk, .rst_n, .ovr_en(1'b0), .ovr_code(2'b00), .q, .cls, .stop_out
    );

    tdc_cde engine (
        .clk, .rst_n, .q, .stop(stop_out), .count_en, .shift_en, .sdo, .code
    );

    always #HALF_CLOCK clk = ~clk;

    // start train, asynchronous to clk
    longint start_phase = 0, start_period = 0, start_high = 0;

    initial begin : start_train
        wait (start_period > 0);
        #(start_phase);
        forever begin
            start = 1'b1;
            #(start_high) start = 1'b0;
            #(start_period - start_high);
        end
    end

    // stop pulse and code checks
    // code[4:0] must still hold the previous code at the start of the datasheet's window and
    // the new one at its end. The next stop comes 40 ns later or more, so the checks of one stop
    // come before those of the next, but they queue up because they overlap the next stop.
    int     expected_code = -1, previous_code = -1;
    int     code_checks = 0, code_errors = 0, code_early_errors = 0;
    int     check_codes[$];
    longint check_times[$];
    bit     check_early[$];
    event   check_queued;

    always @(posedge stop) #(STOP_HIGH) stop = 1'b0;

    always @(posedge stop) if (expected_code >= 0) begin
        check_codes.push_back(previous_code);
        check_times.push_back($time + CODE_FROM);
        check_early.push_back(1'b1);
        check_codes.push_back(expected_code);
        check_times.push_back($time + CODE_BY);
        check_early.push_back(1'b0);
        -> check_queued;
    end

    initial forever begin : check_code
        int expected;
        bit early;
        if (check_times.size() == 0)
            @(check_queued);
        #(check_times[0] - $time);
        expected = check_codes.pop_front();
        early = check_early.pop_front();
        void'(check_times.pop_front());
        code_checks++;
        if (code !== 5'(expected)) begin
            if (early)
                code_early_errors++;
            else
                code_errors++;
        end
    end

    // outputs on every falling clk edge once reset has been applied
    bit armed = 1'b0;
    int unknown_samples = 0, idle_ones = 0, low_cycles = 0;

    always @(negedge rst_n) armed = 1'b1;

    always @(negedge clk) if (armed) begin
        // each alone, since Icarus 13 returns 1 for $isunknown of a concatenation
        if ($isunknown(sdo) || $isunknown(code))
            unknown_samples++;
        if (shift_en)
            low_cycles = 0;
        else if (low_cycles < IDLE_CYCLES)
            low_cycles++;
        else if (sdo === 1'b1)
            idle_ones++;
    end

    // read-out
    string read_name, read_bits;
    int    read_left = 0;

    always @(negedge clk) if (read_left > 0) begin
        read_bits = {read_bits, sdo === 1'b1 ? "1" : sdo === 1'b0 ? "0" : "x"};
        read_left--;
        if (read_left == 0) begin
            $display("readout %s %s", read_name, read_bits);
            $display("code_at %s %0d", read_name, code);
        end
    end

    // command file, one "TIME_FS VERB [ARGUMENTS]" a line in time order
    //   start PHASE PERIOD HIGH   start train, all in fs
    //   reset V, count V, shift V
    //   stop CODE PREVIOUS        code[4:0] reads PREVIOUS 30.2 ns later and CODE 40.6 ns later,
    //                             unless CODE is -1
    //   read NAME CYCLES          sdo on CYCLES falling clk edges, printed with code[4:0]
    //   end
    initial begin : commands
        string  path, verb, name;
        int     fd, status, value;
        longint at;

        if (!$value$plusargs("commands=%s", path))
            $fatal(1, "engine_tb: no +commands=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "engine_tb: cannot open %s", path);

        forever begin
            status = $fscanf(fd, " %d %s", at, verb);
            if (status != 2)
                $fatal(1, "engine_tb: unreadable command at %0t in %s", $time, path);
            if (at < $time)
                $fatal(1, "engine_tb: command at %0d fs comes after %0t", at, $time);
            #(at - $time);
            // if chains, since Icarus 13 cannot take a case on a string
            if (verb == "start") begin
                status = $fscanf(fd, " %d %d %d", start_phase, start_period, start_high) == 3;
            end else if (verb == "reset") begin
                status = $fscanf(fd, " %d", value) == 1;
                rst_n = value[0];
            end else if (verb == "count") begin
                status = $fscanf(fd, " %d", value) == 1;
                count_en = value[0];
            end else if (verb == "shift") begin
                status = $fscanf(fd, " %d", value) == 1;
                shift_en = value[0];
            end else if (verb == "stop") begin
                status = $fscanf(fd, " %d %d", expected_code, previous_code) == 2;
                stop = 1'b1;
            end else if (verb == "read") begin
                status = $fscanf(fd, " %s %d", name, value) == 2;
                if (read_left > 0)
                    $fatal(1, "engine_tb: read %s starts before the last one ended", name);
                read_name = name;
                read_bits = "";
                read_left = value;
            end else if (verb == "end") begin
                break;
            end else begin
                $fatal(1, "engine_tb: unknown command %s", verb);
            end
            if (status != 1)
                $fatal(1, "engine_tb: bad arguments to %s at %0d fs", verb, at);
        end
        $fclose(fd);

        $display("code_checks %0d", code_checks);
        $display("code_errors %0d", code_errors);
        $display("code_early_errors %0d", code_early_errors);
        $display("unknown_samples %0d", unknown_samples);
        $display("idle_ones %0d", idle_ones);
        $display("bench done");
        $finish;
    end
endmodule
