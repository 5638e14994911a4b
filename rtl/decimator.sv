// ==========================================================================
// decimator.sv            Sinc2 decimator, OSR 128, on the bitstream
// ==========================================================================
module decimator (
    input  logic        clk_logic,
    input  logic        rst_n,
    input  logic        bit_logic,
    input  logic        speed_logic,
    output logic [14:0] data,
    output logic        valid
);

    // ---- Reset: asserted asynchronously, released on a falling edge ----
    // Three stages, so that the speed samples below are known and settled
    // before the filter leaves reset, also when no clock ran during reset.
    logic [2:0] reset_stages;
    logic       reset_n;

    always_ff @(negedge clk_logic or negedge rst_n)
        if (!rst_n) reset_stages <= '0;
        else        reset_stages <= {reset_stages[1:0], 1'b1};

    assign reset_n = reset_stages[2];

    // ---- Speed pin synchroniser and change detect ----
    logic speed_meta, speed_sync, speed_last;
    logic restart;

    always_ff @(negedge clk_logic) begin
        speed_meta <= speed_logic;
        speed_sync <= speed_meta;
        speed_last <= speed_sync;
    end

    assign restart = speed_sync != speed_last;

    // ---- Integrators at the bit rate ----
    logic [14:0] integrator1, integrator2;
    logic [14:0] integrator1_next, integrator2_next;
    logic [6:0]  count;
    logic        decimate;

    assign integrator1_next = integrator1 + 15'(bit_logic);
    assign integrator2_next = integrator2 + integrator1_next;
    assign decimate         = count == 7'd127;

    always_ff @(negedge clk_logic or negedge reset_n)
        if (!reset_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            count       <= '0;
        end else if (restart) begin
            integrator1 <= '0;
            integrator2 <= '0;
            count       <= '0;
        end else begin
            integrator1 <= integrator1_next;
            integrator2 <= integrator2_next;
            count       <= count + 7'd1;
        end

    // ---- Combs at the output rate ----
    // The first word after a start holds only 128 of the 255 bits of history,
    // so primed keeps it from being strobed.
    logic [14:0] integrator_delayed, comb1_delayed;
    logic [14:0] comb1, comb2;
    logic        primed;

    assign comb1 = integrator2_next - integrator_delayed;
    assign comb2 = comb1 - comb1_delayed;

    always_ff @(negedge clk_logic or negedge reset_n)
        if (!reset_n) begin
            integrator_delayed <= '0;
            comb1_delayed      <= '0;
            primed             <= 1'b0;
            data               <= '0;
            valid              <= 1'b0;
        end else if (restart) begin
            integrator_delayed <= '0;
            comb1_delayed      <= '0;
            primed             <= 1'b0;
            data               <= '0;
            valid              <= 1'b0;
        end else begin
            valid <= decimate && primed;
            if (decimate) begin
                integrator_delayed <= integrator2_next;
                comb1_delayed      <= comb1;
                primed             <= 1'b1;
                if (primed) data <= comb2;
            end
        end

endmodule
