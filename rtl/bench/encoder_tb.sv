// ------------------------------------------------------------------------------
// encoder_tb.sv  self-checking encoder testbench and reset test
// ------------------------------------------------------------------------------
`timescale 1ns / 1fs

module encoder_tb;

    // t changes inside the 0.375 to 0.926 ns arrival window of the quantizer.
    localparam real PERIOD   = 3.125;
    localparam real ARRIVAL  = 0.70;
    localparam real SAMPLE   = 3.00;
    localparam int  CAPACITY = 8192;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic [6:0] t = 7'bx;
    logic [2:0] code;
    logic       valid;

    encoder dut (.clk(clk), .rst_n(rst_n), .t(t), .code(code), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------------
    // Vectors
    // ------------------------------------------------------------------------------
    logic [6:0] words [CAPACITY];
    logic [2:0] codes [CAPACITY];
    int         count = 0;
    bit         reset_test = 1'b0;

    task automatic read_vectors(input string path);
        int    file;
        int    fields;
        string line;
        string kind;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "encoder_tb: cannot open %s", path);
        while ($fgets(line, file) != 0) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            if (count == CAPACITY) $fatal(1, "encoder_tb: more than %0d vectors", CAPACITY);
            fields = $sscanf(line, "%b %b %s", words[count], codes[count], kind);
            if (fields != 3 || $isunknown(words[count]) || $isunknown(codes[count]))
                $fatal(1, "encoder_tb: %s: cannot read line %s", path, line);
            count++;
        end
        $fclose(file);
        if (count == 0) $fatal(1, "encoder_tb: %s holds no vectors", path);
    endtask

    // ------------------------------------------------------------------------------
    // Reference pipeline, in vector indices
    // ------------------------------------------------------------------------------
    // index is the vector on t, or -1 while t is unknown. The reference follows
    // the two-stage synchronizer: capture starts on the third clk edge after the
    // release of rst_n, and valid rises one edge later.
    int index = -1;
    int edges_since_release = 0;
    bit held = 1'b1;
    int capture_index = -1;
    bit capture_valid = 1'b0;
    int output_index = -1;
    bit output_valid = 1'b0;

    always @(negedge rst_n) begin
        held = 1'b1;
        edges_since_release = 0;
        capture_valid = 1'b0;
        output_valid = 1'b0;
    end

    always @(posedge clk) begin
        if (rst_n !== 1'b1) begin
            held = 1'b1;
            edges_since_release = 0;
        end else if (edges_since_release < 2) begin
            edges_since_release++;
        end else begin
            held = 1'b0;
            output_valid = capture_valid;
            output_index = capture_index;
            capture_valid = 1'b1;
            capture_index = index;
        end
    end

    // ------------------------------------------------------------------------------
    // Checks before each clk edge
    // ------------------------------------------------------------------------------
    int  failures = 0;
    int  checked = 0;
    int  unknown_outputs = 0;
    bit  armed = 1'b0;
    int  reported = 0;

    task automatic fail(input string message);
        failures++;
        if (reported < 20) $display("encoder_tb: %0.3f ns: %s", $realtime, message);
        reported++;
    endtask

    always @(posedge clk) begin
        #(SAMPLE);
        if (held) begin
            if (code !== 3'b000 || valid !== 1'b0)
                fail($sformatf("code %b valid %b while cleared", code, valid));
        end else if (valid !== output_valid) begin
            fail($sformatf("valid %b, expected %b", valid, output_valid));
        end else if (output_valid) begin
            if (output_index < 0) begin
                fail("the reference captured an unknown t");
            end else begin
                checked++;
                if (code !== codes[output_index])
                    fail($sformatf("vector %0d: code %b, expected %b", output_index, code,
                                   codes[output_index]));
            end
        end
    end

    // ------------------------------------------------------------------------------
    // Unknown outputs from the first clk edge after reset on
    // ------------------------------------------------------------------------------
    always @(posedge clk) if (rst_n === 1'b0) armed = 1'b1;

    task automatic count_unknown();
        if (!armed) return;
        for (int i = 0; i < 3; i++) if (code[i] !== 1'b0 && code[i] !== 1'b1) unknown_outputs++;
        if (valid !== 1'b0 && valid !== 1'b1) unknown_outputs++;
    endtask

    always @(code or valid) count_unknown();
    always @(clk) count_unknown();

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------
    int next = 0;

    // Drives the next vector at ARRIVAL after each of the coming clk edges.
    task automatic run(input int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #(ARRIVAL);
            if (next == count) $fatal(1, "encoder_tb: the schedule needs more than %0d vectors", count);
            t = words[next];
            index = next;
            next++;
        end
    endtask

    // Waits until the last driven vector has reached code and been checked.
    task automatic flush();
        repeat (2) @(posedge clk);
        #(SAMPLE + 0.01);
    endtask

    // Asserts rst_n at offset after a clk edge, optionally with t unknown, and
    // releases it at release_at after the edge cycles later. t stays as it is
    // until ARRIVAL after the second edge after the release, just ahead of the
    // first capture.
    task automatic reset_pulse(input real offset, input int cycles, input real release_at,
                               input bit unknown_t);
        @(posedge clk);
        #(offset);
        rst_n = 1'b0;
        if (unknown_t) begin
            t = 7'bx;
            index = -1;
        end
        if (cycles > 0) begin
            repeat (cycles) @(posedge clk);
            #(release_at);
        end else begin
            #(release_at - offset);
        end
        rst_n = 1'b1;
        @(posedge clk);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "encoder_tb: +vectors=FILE is missing");
        reset_test = $test$plusargs("reset_test");
        read_vectors(path);

        // power-up reset
        #(0.3);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(1.1);
        rst_n = 1'b1;
        @(posedge clk);

        if (!reset_test) begin
            run(count);
            flush();
            if (checked != count) fail($sformatf("%0d of %0d vectors checked", checked, count));
        end else begin
            run(40);

            // mid-run reset with t unknown, released before ARRIVAL
            reset_pulse(1.9, 2, 0.4, 1'b1);
            run(30);

            // pulse shorter than a clk period
            reset_pulse(2.2, 0, 2.7, 1'b1);
            run(30);

            // reset while t stays known
            reset_pulse(0.2, 3, 2.0, 1'b0);
            run(30);

            // long reset released after the falling clk edge
            reset_pulse(1.0, 6, 1.7, 1'b1);
            run(40);
            flush();
        end

        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
