// =============================================================================
// alecs_logic_tb.sv  self-checking bench of the logic on model vectors
// =============================================================================
`timescale 1ns / 1ps

module alecs_logic_tb;

    localparam int MAX_SAMPLES = 4096;
    localparam int LATENCY     = 5;
    localparam int MISS_LINES  = 20;

    // instants in a period, ns from its clk rising edge
    localparam int P1_LATCH = 4;
    localparam int P2_LATCH = 54;
    localparam int CONTROL  = 25;
    localparam int READ     = 60;

    // periods from the start of a sample to its latch
    localparam int LAG1 = 0, LAG2 = 1, LAG3 = 1, LAG4 = 2, LAG5 = 2, LAG6 = 3, LAG_FLASH = 3;

    logic       clk = 1'b0;
    logic       pd = 1'b0;
    logic       reset = 1'b0;
    logic [1:0] stage1, stage2, stage3, stage4, stage5, stage6;
    logic [2:0] flash;
    logic [7:0] code;
    logic       valid;

    alecs_logic dut (
        .clk   (clk),
        .pd    (pd),
        .reset (reset),
        .stage1(stage1),
        .stage2(stage2),
        .stage3(stage3),
        .stage4(stage4),
        .stage5(stage5),
        .stage6(stage6),
        .flash (flash),
        .code  (code),
        .valid (valid)
    );

    // -------------------------------------------------------------------------
    // Vectors
    // -------------------------------------------------------------------------
    logic [5:0][1:0] vector_stage [MAX_SAMPLES];
    logic      [2:0] vector_flash [MAX_SAMPLES];
    logic      [7:0] vector_code  [MAX_SAMPLES];
    int         samples;
    int         failures;
    int         misses_printed;
    int         reads_checked;

    task automatic fail(input string text);
        failures++;
        if (misses_printed < MISS_LINES)
            $display("miss: %s", text);
        else if (misses_printed == MISS_LINES)
            $display("miss: further misses are counted but not listed");
        misses_printed++;
    endtask

    task automatic load_vectors(input string path);
        int    file, count, declared, read_count, line_number;
        int    s1, s2, s3, s4, s5, s6, f, c;
        string line;

        samples  = 0;
        declared = -1;
        file = $fopen(path, "r");
        if (file == 0) begin
            fail($sformatf("vectors file %s cannot be opened", path));
            return;
        end
        line_number = 0;
        while (!$feof(file) && line_number < MAX_SAMPLES + 100) begin
            line = "";
            count = $fgets(line, file);
            if (count == 0)
                break;
            line_number++;
            if (line.len() >= 2 && line.substr(0, 1) == "//") begin
                if ($sscanf(line, "// total %d samples", read_count) == 1)
                    declared = read_count;
                continue;
            end
            if ($sscanf(line, "%h %h %h %h %h %h %h %h", s1, s2, s3, s4, s5, s6, f, c) != 8) begin
                fail($sformatf("vectors line %0d cannot be read", line_number));
                continue;
            end
            if (samples >= MAX_SAMPLES) begin
                fail($sformatf("vectors hold more than %0d samples", MAX_SAMPLES));
                break;
            end
            vector_stage[samples] = {s6[1:0], s5[1:0], s4[1:0], s3[1:0], s2[1:0], s1[1:0]};
            vector_flash[samples] = f[2:0];
            vector_code[samples]  = c[7:0];
            samples++;
        end
        $fclose(file);

        if (declared < 1)
            fail("vectors file declares no sample count");
        else if (samples != declared)
            fail($sformatf("vectors file holds %0d samples of the %0d it declares", samples, declared));
    endtask

    // -------------------------------------------------------------------------
    // Schedule
    // -------------------------------------------------------------------------
    // Pass 1 follows a release of reset, pass 2 a pulse of pd alone. Each
    // release is at CONTROL ns of its period, so the second rising edge after
    // it, which starts sample 0, is two periods later.
    int reset_end, first1, pd_start, pd_end, first2, last_period;

    function automatic int first_sample(input int period);
        return period >= first2 ? first2 : first1;
    endfunction

    function automatic bit held(input int period);
        return period < first1 || (period >= pd_start && period < first2);
    endfunction

    // sample whose decision of one stage latches in this period, or -1
    function automatic int sample_at(input int period, input int lag);
        int index;
        index = period - lag - first_sample(period - lag);
        return (index >= 0 && index < samples) ? index : -1;
    endfunction

    function automatic logic [1:0] stage_bits(input int period, input int lag, input int stage);
        int index;
        index = sample_at(period, lag);
        return index < 0 ? 2'bxx : vector_stage[index][stage];
    endfunction

    function automatic logic [2:0] flash_bits(input int period);
        int index;
        index = sample_at(period, LAG_FLASH);
        return index < 0 ? 3'bxxx : vector_flash[index];
    endfunction

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    task automatic check_read(input int period);
        int first, index;
        first = first_sample(period);
        index = period - LATENCY - first;
        if (held(period)) begin
            reads_checked++;
            if (code !== 8'd0 || valid !== 1'b0)
                fail($sformatf("read %0d held: code %h valid %b, 00 and 0 expected", period, code, valid));
        end else if (period < first + LATENCY) begin
            reads_checked++;
            if (valid !== 1'b0)
                fail($sformatf("read %0d in the flush: valid %b, 0 expected", period, valid));
        end else if (index < samples) begin
            reads_checked++;
            if (code !== vector_code[index] || valid !== 1'b1)
                fail($sformatf("read %0d sample %0d: code %h valid %b, %h and 1 expected",
                               period, index, code, valid, vector_code[index]));
        end
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        string path;
        stage1 = 'x; stage2 = 'x; stage3 = 'x; stage4 = 'x; stage5 = 'x; stage6 = 'x;
        flash = 'x;
        failures = 0;
        misses_printed = 0;
        reads_checked = 0;

        if (!$value$plusargs("vectors=%s", path))
            path = "tests/cases/logic_vectors.txt";
        load_vectors(path);

        reset_end   = 2;
        first1      = reset_end + 2;
        pd_start    = first1 + samples + LATENCY;
        pd_end      = pd_start + 4;
        first2      = pd_end + 2;
        last_period = first2 + samples + LATENCY;

        // one loop a period, from the rising edge that starts it
        for (int period = 0; period <= last_period; period++) begin
            clk = 1'b1;

            #(P1_LATCH);
            stage1 = stage_bits(period, LAG1, 0);
            stage2 = stage_bits(period, LAG2, 1);
            stage4 = stage_bits(period, LAG4, 3);
            stage6 = stage_bits(period, LAG6, 5);

            #(CONTROL - P1_LATCH);
            reset = period < reset_end;
            pd    = period >= pd_start && period < pd_end;

            #(50 - CONTROL);
            clk = 1'b0;

            #(P2_LATCH - 50);
            stage3 = stage_bits(period, LAG3, 2);
            stage5 = stage_bits(period, LAG5, 4);
            flash  = flash_bits(period);

            #(READ - P2_LATCH);
            check_read(period);

            #(100 - READ);
        end

        if (samples > 0 && reads_checked != 2 * (samples + LATENCY) + first1 + (first2 - pd_start))
            fail($sformatf("%0d reads checked, fewer than the schedule holds", reads_checked));
        $display("checked %0d reads of %0d samples in two passes", reads_checked, samples);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
