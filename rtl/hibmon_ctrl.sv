// Test-mode sequencer that resets the modulator and counts its ones over 256-clock windows.
module hibmon_ctrl (
    input  logic       clk,
    input  logic       test,
    input  logic       sel,
    input  logic       dout,
    output logic       tm_short,
    output logic       tm_cal,
    output logic       tm_pol,
    output logic       rstb,
    output logic [8:0] word,
    output logic       done,
    output logic       pol
);

    logic       test_meta, test_sync;
    logic       sel_meta, sel_sync;
    logic       active;                 // a sequence has started
    logic       mode;                   // code in use, high for gain
    logic [7:0] count;                  // reset clocks, then samples
    logic [8:0] ones;
    logic       restart, last;

    // SYNCHRONISERS
    always_ff @(negedge clk or negedge test)
        if (!test) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
        end else begin
            test_meta <= 1'b1;
            test_sync <= test_meta;
        end

    always_ff @(negedge clk) begin
        sel_meta <= sel;
        sel_sync <= sel_meta;
    end

    assign restart = !active || sel_sync != mode;
    assign last    = rstb && count == 8'd255;

    // SEQUENCER
    always_ff @(negedge clk or negedge test_sync)
        if (!test_sync) begin
            active <= 1'b0;
            mode   <= 1'b0;
            count  <= '0;
            ones   <= '0;
        end else begin
            active <= 1'b1;
            if (restart) begin
                mode  <= sel_sync;
                count <= '0;
            end else if (!rstb) begin
                count <= count == 8'd1 ? 8'd0 : count + 8'd1;
                ones  <= '0;
            end else begin
                count <= count + 8'd1;
                ones  <= ones + 9'(dout);
            end
        end

    // CORE LINES
    // No asynchronous reset here: the core gates these with p1d, so they
    // must move only at a falling edge, even when TEST drops.
    always_ff @(negedge clk)
        if (!test_sync) begin
            rstb     <= 1'b1;
            tm_short <= 1'b0;
            tm_cal   <= 1'b0;
            tm_pol   <= 1'b0;
        end else if (restart) begin
            rstb     <= 1'b0;
            tm_short <= !sel_sync;
            tm_cal   <= sel_sync;
            tm_pol   <= sel_sync;
        end else if (!rstb) begin
            if (count == 8'd1)
                rstb <= 1'b1;
        end else if (last) begin
            rstb   <= 1'b0;
            tm_pol <= mode && !tm_pol;
        end

    // RESULT
    always_ff @(negedge clk or negedge test_sync)
        if (!test_sync) begin
            word <= '0;
            done <= 1'b0;
            pol  <= 1'b0;
        end else if (restart) begin
            done <= 1'b0;
        end else if (last) begin
            word <= ones + 9'(dout);
            done <= 1'b1;
            pol  <= tm_pol;
        end

endmodule
