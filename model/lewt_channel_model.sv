// =============================================================================
// lewt_channel_model.sv : real-number model of the LEWT channel
// =============================================================================

`timescale 1ns / 1ps

// Charge on C_int is counted once a clock period, at the rising edge, before
// the comparator decides. Each term is the charge that one period delivers,
// as the transfer runs measure it between rising edges, so the latch delay
// and the steering's switch charge are inside q01 and q10. The state lines
// g2 g1 g0 select the currents of one of eight states, and a period that
// begins with a state change carries q_state as well.
module lewt_channel_model (
    input  wire  VDDA,
    input  wire  VSSA,
    input  wire  clk,
    input  wire  en,
    input  wire  rst_int,
    input  wire  run,
    output logic \bit ,
    input  wire  g0,
    input  wire  g1,
    input  wire  g2
);

    // -------------------------------------------------------------------------
    // Parameters from the block runs
    // -------------------------------------------------------------------------
    real temp;            // C
    real vdd;             // V
    real i_temp;          // PTAT current, A
    real i_vbe;           // VBE/R2 current, A
    real q0_extra;        // steady 0 period beyond -I_TEMP*T, C
    real q1_extra;        // steady 1 period beyond I_VBE*T, C
    real q01;             // extra charge of a 0 to 1 period, C
    real q10;             // extra charge of a 1 to 0 period, C
    real q_run_start;     // extra charge of the first period after reset, C
    real c_int;           // F
    real gain;            // integrator amplifier DC gain
    real vg_offset;       // vg - vcm with the integrator in reset, V
    real r_track;         // vg - vcm per ampere into vg while integrating, V/A
    real cmp_offset;      // comparator input offset, V
    real t_bit;           // rising clk edge to bit, s
    real start_bit;       // decision on the reset state as run rises

    // Per-state terms, all given or none. Without them every state takes
    // i_temp and i_vbe and a state change carries no charge.
    real i_temp_state [8];  // A
    real i_vbe_state [8];   // A
    real q_state;           // extra charge of a period that begins a new state, C
    bit  state_given = 1'b0;

    string param_file = "";
    bit    loaded = 1'b0;

    localparam int KEYS       = 16;
    localparam int STATE_KEYS = 17;

    function automatic string key_name(input int k);
        if (k >= KEYS && k < KEYS + 8)      return $sformatf("i_temp_%0d", k - KEYS);
        if (k >= KEYS + 8 && k < KEYS + 16) return $sformatf("i_vbe_%0d", k - KEYS - 8);
        if (k == KEYS + 16)                 return "q_state";
        case (k)
            0:  return "temp";
            1:  return "vdd";
            2:  return "i_temp";
            3:  return "i_vbe";
            4:  return "q0_extra";
            5:  return "q1_extra";
            6:  return "q01";
            7:  return "q10";
            8:  return "q_run_start";
            9:  return "c_int";
            10: return "gain";
            11: return "vg_offset";
            12: return "cmp_offset";
            13: return "t_bit";
            14: return "r_track";
            default: return "start_bit";
        endcase
    endfunction

    // blank or starting with #
    function automatic bit comment(input string line);
        for (int k = 0; k < line.len(); k++) begin
            if (line[k] == "#") return 1'b1;
            if (line[k] != " " && line[k] != "\t" && line[k] != "\n" && line[k] != "\r") return 1'b0;
        end
        return 1'b1;
    endfunction

    // Reads "name value" lines and whole-line # comments. A missing, repeated or
    // unknown name, or a value that does not read as a number, stops the run.
    task automatic load(input string path);
        int    fd;
        int    fields;
        int    key;
        int    seen [KEYS + STATE_KEYS];
        int    state_seen;
        real   state_values [STATE_KEYS];
        string line;
        string text;
        reg [8*16-1:0] name;
        reg [8*16-1:0] extra;
        real   value;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "lewt_channel_model: cannot open %s", path);
        foreach (seen[k]) seen[k] = 0;

        while ($fgets(line, fd)) begin
            if (comment(line)) continue;
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields != 2)
                $fatal(1, "lewt_channel_model: %s: unreadable line: %s", path, line);
            case (name)
                "temp":        begin temp        = value; seen[0]++;  end
                "vdd":         begin vdd         = value; seen[1]++;  end
                "i_temp":      begin i_temp      = value; seen[2]++;  end
                "i_vbe":       begin i_vbe       = value; seen[3]++;  end
                "q0_extra":    begin q0_extra    = value; seen[4]++;  end
                "q1_extra":    begin q1_extra    = value; seen[5]++;  end
                "q01":         begin q01         = value; seen[6]++;  end
                "q10":         begin q10         = value; seen[7]++;  end
                "q_run_start": begin q_run_start = value; seen[8]++;  end
                "c_int":       begin c_int       = value; seen[9]++;  end
                "gain":        begin gain        = value; seen[10]++; end
                "vg_offset":   begin vg_offset   = value; seen[11]++; end
                "cmp_offset":  begin cmp_offset  = value; seen[12]++; end
                "t_bit":       begin t_bit       = value; seen[13]++; end
                "r_track":     begin r_track     = value; seen[14]++; end
                "start_bit":   begin start_bit   = value; seen[15]++; end
                // The name is copied into a string before it is compared,
                // because comparing the cast itself crashes Icarus 13.
                default: begin
                    text = string'(name);
                    key  = -1;
                    for (int k = KEYS; k < KEYS + STATE_KEYS; k++)
                        if (text == key_name(k)) key = k;
                    if (key < 0) $fatal(1, "lewt_channel_model: %s: unknown name %s", path, text);
                    seen[key]++;
                    state_values[key - KEYS] = value;
                end
            endcase
        end
        $fclose(fd);

        state_seen = 0;
        for (int k = KEYS; k < KEYS + STATE_KEYS; k++)
            if (seen[k] > 0) state_seen++;
        foreach (seen[k])
            if (seen[k] != 1 && (k < KEYS || state_seen > 0))
                $fatal(1, "lewt_channel_model: %s: %s given %0d times", path, key_name(k), seen[k]);
        if (i_temp <= 0.0 || i_vbe <= 0.0 || c_int <= 0.0 || gain <= 0.0 || t_bit < 0.0)
            $fatal(1, "lewt_channel_model: %s: currents, C_int, gain and delay must be positive", path);
        if (start_bit != 0.0 && start_bit != 1.0)
            $fatal(1, "lewt_channel_model: %s: start_bit must be 0 or 1", path);

        state_given = state_seen > 0;
        for (int k = 0; k < 8; k++) begin
            i_temp_state[k] = state_given ? state_values[k] : i_temp;
            i_vbe_state[k]  = state_given ? state_values[k + 8] : i_vbe;
            if (i_temp_state[k] <= 0.0 || i_vbe_state[k] <= 0.0)
                $fatal(1, "lewt_channel_model: %s: state %0d currents must be positive", path, k);
        end
        q_state = state_given ? state_values[16] : 0.0;

        param_file = path;
        loaded = 1'b1;
    endtask

    initial begin
        string path;
        \bit = 1'b0;
        if ($value$plusargs("lewt_params=%s", path)) load(path);
    end

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    real     v_int = 0.0;       // out - vg, the charge on C_int over C_int
    real     period = 0.0;      // last clock period, s
    realtime last_edge = -1.0;
    logic    latch = 1'b0;      // comparator SR latch
    logic    decision = 1'b0;   // comparator's last decision at a clock edge

    // Levels over the high clock phase, after the edge's own changes, name
    // what the period did: steered or not, with which bit, after which bit.
    logic    steered = 1'b0;
    logic    steered_before = 1'b0;
    logic    bit_steering = 1'b0;
    logic    bit_before = 1'b0;
    logic    in_reset = 1'b0;
    int      state_steering = 0;
    int      state_before = 0;

    wire powered = (VDDA === 1'b1) && (VSSA === 1'b0);

    // state index k from the Gray lines
    wire [2:0] state_index = {g2, g2 ^ g1, g2 ^ g1 ^ g0};

    // current into vg over the period just ended, A
    function automatic real vg_current();
        if (!steered) return 0.0;
        return bit_steering ? -i_vbe_state[state_steering] : i_temp_state[state_steering];
    endfunction

    // integrator output against the comparator threshold, V. The amplifier
    // needs an input error to carry the current, so vg sits off vcm by
    // r_track times the current.
    function automatic real out_minus_vcm();
        real vg_minus_vcm;
        vg_minus_vcm = vg_offset + r_track * vg_current();
        return v_int * gain / (1.0 + gain) + vg_minus_vcm;
    endfunction

    // charge that the period just ended delivered to C_int, C
    function automatic real period_charge();
        real q;
        q = bit_steering ? i_vbe_state[state_steering] * period + q1_extra
                         : -i_temp_state[state_steering] * period + q0_extra;
        if (!steered_before)
            q += q_run_start;
        else if (!bit_before && bit_steering)
            q += q01;
        else if (bit_before && !bit_steering)
            q += q10;
        if (steered_before && state_steering != state_before)
            q += q_state;
        return q;
    endfunction

    // -------------------------------------------------------------------------
    // Period levels
    // -------------------------------------------------------------------------
    always @(negedge clk) begin
        steered_before = steered;
        bit_before     = bit_steering;
        steered        = powered && en && run;
        bit_steering   = latch;
        in_reset       = rst_int;
        state_before   = state_steering;
        if (steered && $isunknown(state_index))
            $fatal(1, "lewt_channel_model: state lines unknown while run is high");
        state_steering = steered ? int'(state_index) : 0;
    end

    // -------------------------------------------------------------------------
    // Integration, then decision
    // -------------------------------------------------------------------------
    always @(posedge clk) begin
        if (last_edge >= 0.0) period = ($realtime - last_edge) * 1e-9;
        last_edge = $realtime;

        if (steered && !loaded)
            $fatal(1, "lewt_channel_model: run high with no parameter file");

        if (in_reset)
            v_int = 0.0;
        else if (steered)
            v_int += period_charge() / c_int;

        if (powered && en && run) begin
            decision = out_minus_vcm() < cmp_offset;
            decide(decision);
        end
    end

    // The comparator clock is clk gated by run, so it also rises when run
    // rises during the high phase, and decides on the integrator as it
    // leaves reset. That state sits within a fraction of a millivolt of the
    // threshold, so its outcome is a parameter.
    always @(posedge run)
        if (clk && powered && en) decide(start_bit == 1.0);

    // The SR latch takes a decision on the delayed clock, and only while
    // run is high.
    task automatic decide(input logic decision);
        fork
            begin
                #(t_bit * 1e9);
                if (run && en) latch = decision;
            end
        join_none
    endtask

    // SR latch held cleared while run is low
    always @(negedge run or negedge en) latch = 1'b0;

    always @(latch or powered)
        \bit = powered ? latch : 1'bx;

endmodule
