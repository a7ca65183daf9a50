// ============================================================================
// adc_model.sv : real-number model of the pipeline converter
// ============================================================================

`timescale 1ns/1ps

module adc_model (
    input  logic        clk,
    input  real         vin,
    output logic [18:0] raw
);

    localparam int STAGES = 8;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    real vdd;
    real ratio            [1:STAGES];
    real loop_gain        [1:STAGES];
    real settle           [1:STAGES];
    real dac_pos          [1:STAGES];
    real dac_neg          [1:STAGES];
    real threshold_hi     [1:STAGES];
    real offset_hi        [1:STAGES];
    real threshold_lo     [1:STAGES];
    real offset_lo        [1:STAGES];
    real memory           [1:STAGES];
    real compression      [1:STAGES];
    real residue_offset   [1:STAGES];
    real noise            [1:STAGES];
    real backend_threshold[0:2];
    real backend_offset   [0:2];

    localparam int STAGE_KEYS = 13;
    localparam int KEYS       = 1 + STAGE_KEYS * STAGES + 6;

    string stage_key [0:STAGE_KEYS-1] = '{
        "ratio", "loop_gain", "settle", "dac_pos", "dac_neg",
        "threshold_hi", "offset_hi", "threshold_lo", "offset_lo",
        "memory", "compression", "residue_offset", "noise"
    };

    bit    seen [0:KEYS-1];
    string name [0:KEYS-1];

    function automatic void store(input int index, input real value);
        int stage;
        int field;
        if (index == 0) begin
            vdd = value;
        end else if (index <= STAGE_KEYS * STAGES) begin
            stage = (index - 1) / STAGE_KEYS + 1;
            field = (index - 1) % STAGE_KEYS;
            case (field)
                0:  ratio[stage]          = value;
                1:  loop_gain[stage]      = value;
                2:  settle[stage]         = value;
                3:  dac_pos[stage]        = value;
                4:  dac_neg[stage]        = value;
                5:  threshold_hi[stage]   = value;
                6:  offset_hi[stage]      = value;
                7:  threshold_lo[stage]   = value;
                8:  offset_lo[stage]      = value;
                9:  memory[stage]         = value;
                10: compression[stage]    = value;
                11: residue_offset[stage] = value;
                12: noise[stage]          = value;
            endcase
        end else begin
            field = index - 1 - STAGE_KEYS * STAGES;
            if (field < 3)
                backend_threshold[field] = value;
            else
                backend_offset[field - 3] = value;
        end
    endfunction

    // "key = value" lines; blank lines and lines starting with # are skipped
    task automatic load(input string path);
        int    file;
        int    line;
        int    count;
        int    index;
        string text;
        string key;
        string rest;
        real   value;

        name[0] = "vdd";
        for (int stage = 1; stage <= STAGES; stage++)
            for (int field = 0; field < STAGE_KEYS; field++)
                name[1 + (stage - 1) * STAGE_KEYS + field] = $sformatf("stage%0d_%s", stage, stage_key[field]);
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            name[1 + STAGE_KEYS * STAGES + bit_index]     = $sformatf("backend_threshold_%0d", bit_index);
            name[1 + STAGE_KEYS * STAGES + 3 + bit_index] = $sformatf("backend_offset_%0d", bit_index);
        end
        foreach (seen[index_seen]) seen[index_seen] = 0;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "adc_model: cannot read parameter file %s", path);
        line = 0;
        while ($fgets(text, file) > 0) begin
            line++;
            count = $sscanf(text, "%s", key);
            if (count < 1 || key.substr(0, 0) == "#")
                continue;
            rest  = "";
            count = $sscanf(text, "%s = %f %s", key, value, rest);
            if (count != 2)
                $fatal(1, "adc_model: %s line %0d is not 'key = number'", path, line);
            index = -1;
            for (int candidate = 0; candidate < KEYS; candidate++)
                if (name[candidate] == key)
                    index = candidate;
            if (index < 0)
                $fatal(1, "adc_model: %s line %0d has unknown key %s", path, line, key);
            if (seen[index])
                $fatal(1, "adc_model: %s line %0d repeats key %s", path, line, key);
            seen[index] = 1;
            store(index, value);
        end
        $fclose(file);
        for (int candidate = 0; candidate < KEYS; candidate++)
            if (!seen[candidate])
                $fatal(1, "adc_model: %s has no key %s", path, name[candidate]);
        if (vdd <= 0.0)
            $fatal(1, "adc_model: %s gives vdd = %g", path, vdd);
    endtask

    // ------------------------------------------------------------------------
    // Noise source
    // ------------------------------------------------------------------------

    // xorshift32 and Box-Muller, so that a seed repeats on every simulator
    int unsigned state;
    bit          noise_on;

    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return (real'(state) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        real first;
        real second;
        first  = uniform();
        second = uniform();
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
    endfunction

    // ------------------------------------------------------------------------
    // Start
    // ------------------------------------------------------------------------

    bit loaded = 0;

    initial begin
        string path;
        int    seed;
        int    noise_flag;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "adc_model: +model_params= is required");
        if (!$value$plusargs("model_seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("model_noise=%d", noise_flag))
            noise_flag = 1;
        load(path);
        noise_on = (noise_flag != 0);
        state    = 32'h9e3779b9 ^ seed;
        if (state == 0)
            state = 32'h2545f491;
        for (int warm = 0; warm < 8; warm++)
            void'(uniform());
        loaded = 1;
    end

    // ------------------------------------------------------------------------
    // Stage equations
    // ------------------------------------------------------------------------

    real residue  [0:STAGES];
    real previous [1:STAGES];
    logic [1:0] decision [1:STAGES];
    logic [2:0] backend;

    initial begin
        foreach (residue[stage]) residue[stage] = 0.0;
        foreach (previous[stage]) previous[stage] = 0.0;
        foreach (decision[stage]) decision[stage] = 2'b00;
        backend = 3'b000;
    end

    // Decisions, then
    //   linear = Cs/Cf / (1 + 1/(A beta)) * (1 - settle) * (x + noise) - packet
    //   y      = linear + compression * linear^3 + memory * x[n-1] + offset
    task automatic convert(input int stage, input real input_volts);
        real  packet;
        real  gain;
        real  linear;
        real  sample;
        logic above_hi;
        logic above_lo;

        above_hi = input_volts > threshold_hi[stage] + offset_hi[stage];
        above_lo = input_volts > threshold_lo[stage] + offset_lo[stage];

        if (above_hi && above_lo)
            packet = dac_pos[stage];
        else if (!above_hi && !above_lo)
            packet = -dac_neg[stage];
        else
            packet = 0.0;

        sample = input_volts;
        if (noise_on)
            sample = sample + noise[stage] * gaussian();

        gain   = ratio[stage] / (1.0 + 1.0 / loop_gain[stage]) * (1.0 - settle[stage]);
        linear = gain * sample - packet;

        residue[stage]  <= linear + compression[stage] * linear * linear * linear
                           + memory[stage] * previous[stage] + residue_offset[stage];
        previous[stage] <= input_volts;
        decision[stage] <= {above_hi, above_lo};
    endtask

    // Odd stages and the back end sample at the falling edge, even stages at
    // the rising edge; each takes the residue made at the edge before.
    always @(negedge clk) begin
        if (loaded) begin
            convert(1, vin);
            convert(3, residue[2]);
            convert(5, residue[4]);
            convert(7, residue[6]);
            backend <= {residue[8] > backend_threshold[2] + backend_offset[2],
                        residue[8] > backend_threshold[1] + backend_offset[1],
                        residue[8] > backend_threshold[0] + backend_offset[0]};
        end
    end

    always @(posedge clk) begin
        if (loaded) begin
            convert(2, residue[1]);
            convert(4, residue[3]);
            convert(6, residue[5]);
            convert(8, residue[7]);
        end
    end

    // ------------------------------------------------------------------------
    // Decision bits
    // ------------------------------------------------------------------------

    assign raw = {backend,
                  decision[8], decision[7], decision[6], decision[5],
                  decision[4], decision[3], decision[2], decision[1]};

endmodule
