// Real-number model of the anktdc macro (tdc_core) for logic benches.
//
// The start edge reaches tap k rise_k after the start pin rises and leaves it again fall_k
// after the pin falls; SAFF k samples its tap offset_k after its clock, which comes arrival_k
// after the stop pin. So SAFF k reads 1 when t_rise + rise_k <= t_sample_k < t_fall + fall_k,
// and transition k in stop-minus-start skew is T_k = rise_k - arrival_k - offset_k. The delays
// are those of the file's class. Another class scales what the legs switch by the leg ratio and
// holds the unswitched part (input buffer, start replica and tap buffer) as the file gives it.
`timescale 1ps / 1fs

module tdc_model (
    input  logic        start,
    input  logic        stop,
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ovr_en,
    input  logic [1:0]  ovr_code,
    output logic [30:0] q,
    output logic [1:0]  cls,
    output logic        stop_out
);
    localparam int TAPS = 31;
    localparam logic [1:0] FAST = 2'b00, TYPICAL = 2'b10, SLOW = 2'b11;

    // parameters from the file
    real rise[1:TAPS], fall[1:TAPS], first_rise[1:TAPS], arrival[1:TAPS], offset[1:TAPS];
    real leg_ratio_2, leg_ratio_4, stop_out_delay, q_delay;
    real unswitched_rise, unswitched_fall, unswitched_first;
    int  file_class;

    // edge times
    realtime t_rise, t_fall;
    bit      risen, fallen_since, first_edge;
    logic [1:0] captured;

    function automatic int legs(input logic [1:0] code);
        case (code)
            SLOW:    return 4;
            FAST:    return 2;
            default: return 3;
        endcase
    endfunction

    function automatic logic [1:0] code_of(input int class_index);
        case (class_index)
            2:       return SLOW;
            0:       return FAST;
            default: return TYPICAL;
        endcase
    endfunction

    // cell delay on the active legs over that on the file's legs, through 3 legs
    function automatic real leg_scale(input logic [1:0] active);
        real to_three, from_three;
        case (legs(code_of(file_class)))
            4:       to_three = 1.0 / leg_ratio_4;
            2:       to_three = 1.0 / leg_ratio_2;
            default: to_three = 1.0;
        endcase
        case (legs(active))
            4:       from_three = leg_ratio_4;
            2:       from_three = leg_ratio_2;
            default: from_three = 1.0;
        endcase
        return to_three * from_three;
    endfunction

    function automatic real scaled(input real delay, input real unswitched, input real scale);
        return unswitched + (delay - unswitched) * scale;
    endfunction

    // parameter file
    initial begin : read_parameters
        string path, key;
        int fd, status, tap, seen;
        bit given[1:TAPS];
        real rising, falling, first, arriving, sampling;
        bit have_class, have_ratio_2, have_ratio_4, have_stop_out, have_q;
        bit have_rise, have_fall, have_first;

        if (!$value$plusargs("tdc_params=%s", path))
            $fatal(1, "tdc_model: no +tdc_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "tdc_model: cannot open %s", path);
        seen = 0;
        while (!$feof(fd)) begin
            status = $fscanf(fd, " %s", key);
            if (status != 1)
                break;
            if (key.substr(0, 0) == "#") begin
                status = $fgets(key, fd);
                continue;
            end
            if (key == "class") begin
                status = $fscanf(fd, " %d", file_class);
                have_class = status == 1 && file_class >= 0 && file_class <= 2;
            end
            else if (key == "leg_ratio_2") begin
                status = $fscanf(fd, " %f", leg_ratio_2);
                have_ratio_2 = status == 1 && leg_ratio_2 > 0.0;
            end
            else if (key == "leg_ratio_4") begin
                status = $fscanf(fd, " %f", leg_ratio_4);
                have_ratio_4 = status == 1 && leg_ratio_4 > 0.0;
            end
            else if (key == "stop_out_ps") begin
                status = $fscanf(fd, " %f", stop_out_delay);
                have_stop_out = status == 1 && stop_out_delay > 0.0;
            end
            else if (key == "q_delay_ps") begin
                status = $fscanf(fd, " %f", q_delay);
                have_q = status == 1 && q_delay > 0.0;
            end
            else if (key == "unswitched_rise_ps") begin
                status = $fscanf(fd, " %f", unswitched_rise);
                have_rise = status == 1 && unswitched_rise > 0.0;
            end
            else if (key == "unswitched_fall_ps") begin
                status = $fscanf(fd, " %f", unswitched_fall);
                have_fall = status == 1 && unswitched_fall > 0.0;
            end
            else if (key == "unswitched_first_rise_ps") begin
                status = $fscanf(fd, " %f", unswitched_first);
                have_first = status == 1 && unswitched_first > 0.0;
            end
            else if (key == "tap") begin
                status = $fscanf(fd, " %d", tap);
                if (status != 1 || tap < 1 || tap > TAPS || given[tap])
                    $fatal(1, "tdc_model: bad or repeated tap line in %s", path);
                given[tap] = 1;
                status = $fscanf(fd, " %f %f %f %f %f", rising, falling, first, arriving, sampling);
                if (status != 5)
                    $fatal(1, "tdc_model: tap %0d needs five delays in %s", tap, path);
                rise[tap] = rising;
                fall[tap] = falling;
                first_rise[tap] = first;
                arrival[tap] = arriving;
                offset[tap] = sampling;
                seen = seen + 1;
            end
            else
                $fatal(1, "tdc_model: unknown key %s in %s", key, path);
        end
        $fclose(fd);
        if (!(have_class && have_ratio_2 && have_ratio_4 && have_stop_out && have_q
              && have_rise && have_fall && have_first) || seen != TAPS)
            $fatal(1, "tdc_model: %s lacks a key or has %0d of %0d taps", path, seen, TAPS);
        if (!(unswitched_rise < rise[1] && unswitched_fall < fall[1] && unswitched_first < first_rise[1]))
            $fatal(1, "tdc_model: an unswitched delay in %s reaches past tap 1", path);
        for (tap = 2; tap <= TAPS; tap++)
            if (!(rise[tap] > rise[tap - 1] && fall[tap] > fall[tap - 1] && first_rise[tap] > first_rise[tap - 1]))
                $fatal(1, "tdc_model: tap delays must grow along the line (tap %0d)", tap);
    end

    // class: typical in reset, the corner's class on the fourth rising edge
    // The detector captures at 3.5 cycles, but the legs settle up to 2.7 ns later, so the model
    // switches cls and the delays together at 4.0 cycles.
    int edges;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            edges <= 0;
            captured <= TYPICAL;
        end
        else if (edges < 4) begin
            edges <= edges + 1;
            if (edges == 3)
                captured <= code_of(file_class);
        end

    assign cls = ovr_en ? ovr_code : captured;

    // start edges
    initial begin
        captured = TYPICAL;
        edges = 0;
        risen = 0;
        fallen_since = 0;
        first_edge = 1;
        q = '0;
        stop_out = 0;
    end

    always @(posedge start) begin
        if (risen)
            first_edge = 0;
        t_rise = $realtime;
        risen = 1;
        fallen_since = 0;
    end

    always @(negedge start) begin
        t_fall = $realtime;
        fallen_since = risen;
    end

    // stop: every SAFF samples its tap, q follows q_delay after the last SAFF clock
    always @(posedge stop) begin : sample
        realtime t_stop, t_sample, reached, left;
        real scale, latest;
        logic [30:0] decided;
        logic [1:0] active;

        t_stop = $realtime;
        active = (cls == 2'b01) ? TYPICAL : cls;
        scale = leg_scale(active);
        latest = 0.0;
        for (int k = 1; k <= TAPS; k++) begin
            if (arrival[k] > latest)
                latest = arrival[k];
            t_sample = t_stop + arrival[k] + offset[k];
            if (first_edge)
                reached = t_rise + scaled(first_rise[k], unswitched_first, scale);
            else
                reached = t_rise + scaled(rise[k], unswitched_rise, scale);
            left = t_fall + scaled(fall[k], unswitched_fall, scale);
            decided[k - 1] = risen && reached <= t_sample && !(fallen_since && left <= t_sample);
        end
        q <= #(latest + q_delay) decided;
        stop_out <= #(stop_out_delay) 1'b1;
    end

    always @(negedge stop) stop_out <= #(stop_out_delay) 1'b0;
endmodule
