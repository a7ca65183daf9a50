// ============================================================================
// model_run.sv : adc_model and adc_correct on a list of inputs
// ============================================================================

`timescale 1ns/1ps

module model_run;

    localparam int WARM    = 4;
    localparam int LATENCY = 5;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    real         vin   = 0.0;
    logic [18:0] raw;
    logic [9:0]  data;

    adc_model model (
        .clk (clk),
        .vin (vin),
        .raw (raw)
    );

    adc_correct correct (
        .clk   (clk),
        .rst_n (rst_n),
        .raw   (raw),
        .data  (data)
    );

    // ------------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------------

    real   period;
    real   inputs [$];
    string inputs_path;
    string codes_path;
    int    codes;

    task automatic read_inputs(input string path);
        int    file;
        int    line;
        int    count;
        string text;
        string word;
        string rest;
        real   value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_run: cannot read %s", path);
        line = 0;
        while ($fgets(text, file) > 0) begin
            line++;
            rest  = "";
            count = $sscanf(text, "%f %s", value, rest);
            if (count != 1)
                $fatal(1, "model_run: %s line %0d is not one number", path, line);
            inputs.push_back(value);
        end
        $fclose(file);
        if (inputs.size() == 0)
            $fatal(1, "model_run: %s holds no inputs", path);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    // Falling edge n (at n periods) samples input n - WARM - 1 into stage
    // one, and its code is read after rising edge n + LATENCY.
    int falling = 0;
    int rising  = 0;
    int written = 0;

    initial begin
        if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_run: +inputs= and +codes= are required");
        if (!$value$plusargs("period_ns=%f", period))
            period = 125.0;
        if (period <= 0.0)
            $fatal(1, "model_run: +period_ns=%g", period);
        read_inputs(inputs_path);
        codes = $fopen(codes_path, "w");
        if (codes == 0)
            $fatal(1, "model_run: cannot write %s", codes_path);

        fork
            forever #(period / 2.0) clk = ~clk;
            #(2.25 * period) rst_n = 1'b1;
        join_none
    end

    // Next input, set a quarter period ahead of its falling edge
    always @(posedge clk) begin
        rising++;
        #(period / 4.0);
        if (rising - WARM - 1 >= 0 && rising - WARM - 1 < inputs.size())
            vin = inputs[rising - WARM - 1];
        else
            vin = 0.0;
    end

    always @(posedge clk) begin
        #1;
        if (rising - LATENCY - WARM - 1 >= 0) begin
            if (^data === 1'bx)
                $fatal(1, "model_run: unknown code after rising edge %0d", rising);
            $fdisplay(codes, "%0d", data);
            written++;
            if (written == inputs.size()) begin
                $fclose(codes);
                $finish;
            end
        end
    end

endmodule
