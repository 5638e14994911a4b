// ==========================================================================
// decimator_tb.sv         Plays a case script, checks every output word
// ==========================================================================
`timescale 1ns / 1ps

module decimator_tb;

    localparam time PERIOD = 1000ns;

    logic        clk_logic = 1'b0;
    logic        rst_n = 1'b1;
    logic        bit_logic = 1'b0;
    logic        speed_logic = 1'b0;
    logic [14:0] data;
    logic        valid;

    decimator dut (.*);

    always #(PERIOD / 2) clk_logic = ~clk_logic;

    // ---- Script state ----
    string       path;
    integer      file, status, value, line_number;
    reg [8*16-1:0] key, rest;
    string       line;

    integer failures = 0, checked = 0, unknown_outputs = 0, bits_played = 0;
    logic   reset_seen = 1'b0;
    logic   strobe_open = 1'b0;
    logic   sampled_valid;
    logic [14:0] sampled_data;

    task automatic stop_with(input string reason);
        $display("error: %s line %0d: %s", path, line_number, reason);
        $fatal(1, "case script not played");
    endtask

    // One bit a cycle: the bit changes a tenth of a period after the rising
    // edge, the decimator takes it on the falling edge and the outputs are
    // sampled a quarter period later.
    task automatic play_bit(input logic level);
        @(posedge clk_logic);
        #(PERIOD / 10) bit_logic = level;
        @(negedge clk_logic);
        #(PERIOD / 4);
        sampled_valid = valid;
        sampled_data  = data;
        if (reset_seen)
            unknown_outputs += $countbits({valid, data}, 'x, 'z);
        strobe_open = 1'b1;
        bits_played++;
    endtask

    // A strobe that no word line claimed is a failure.
    task automatic close_strobe();
        if (strobe_open && sampled_valid !== 1'b0) begin
            failures++;
            $display("mismatch: bit %0d: valid %b (data %0d) where no word is due",
                     bits_played, sampled_valid, sampled_data);
        end
        strobe_open = 1'b0;
    endtask

    task automatic check_word(input integer expected);
        if (!strobe_open) stop_with("word line without a bit before it");
        checked++;
        if (sampled_valid !== 1'b1 || sampled_data !== expected[14:0]) begin
            failures++;
            $display("mismatch: bit %0d: valid %b data %0d, expected %0d",
                     bits_played, sampled_valid, sampled_data, expected);
        end
        strobe_open = 1'b0;
    endtask

    // ---- Script player ----
    initial begin
        if (!$value$plusargs("case=%s", path)) begin
            $display("error: no +case=FILE given");
            $fatal(1, "no case");
        end
        file = $fopen(path, "r");
        line_number = 0;
        if (file == 0) stop_with("cannot open the case file");

        forever begin
            if ($fgets(line, file) == 0) stop_with("the script ends without an end line");
            line_number++;
            if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
            if (line.len() > 0 && line[0] == "#") continue;
            status = $sscanf(line, "%s %d %s", key, value, rest);

            if (status == 1 && key == "end") begin
                close_strobe();
                break;
            end
            if (status != 2 || $isunknown(value)) stop_with({"unparsed line: ", line});

            if (key == "bit") begin
                if (value < 0 || value > 1) stop_with("bit is not 0 or 1");
                close_strobe();
                play_bit(value[0]);
            end else if (key == "word") begin
                if (value < 0 || value > 32767) stop_with("word outside 15 bits");
                check_word(value);
            end else if (key == "reset") begin
                if (value < 0 || value > 1) stop_with("reset is not 0 or 1");
                close_strobe();
                rst_n = value[0];
                if (!value[0]) reset_seen = 1'b1;
            end else if (key == "speed") begin
                if (value < 0 || value > 1) stop_with("speed is not 0 or 1");
                close_strobe();
                speed_logic = value[0];
            end else begin
                stop_with({"unknown keyword: ", line});
            end
        end

        if ($fgets(line, file) != 0) stop_with("lines follow the end line");
        $fclose(file);
        if (!reset_seen) stop_with("the script never asserts rst_n");
        $display("bits = %0d", bits_played);
        $display("failures = %0d", failures);
        $display("checked = %0d", checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
