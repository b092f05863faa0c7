// SAR calibration logic

// WINDOWS holds each trial's window in clock cycles, 4 bits a trial with bit 5's on top. The early
// trials get the longer windows, because the lowpass leaves a residual in proportion to the step.
// The first trial keeps the mid-scale code of the wait, so its window is counted in the wait.
module sar #(
    parameter int          W = 10,
    parameter logic [23:0] WINDOWS = {4'd4, 4'd5, 4'd5, 4'd4, 4'd4, 4'd3},
    parameter int          D = 3
) (
    input  logic       clk,
    input  logic       en,
    input  logic       vcc_good,
    input  logic       vddd_good,
    input  logic       recal,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       half,
    output logic       done
);

    localparam int FIRST_WINDOW = int'(WINDOWS[23:20]);
    localparam int TIMER_BITS = $clog2(W + FIRST_WINDOW);
    localparam logic [TIMER_BITS-1:0] FIRST_WAIT = TIMER_BITS'(W + FIRST_WINDOW - 1);
    localparam int COUNT_BITS = $clog2(D + 1);

    logic                  run;
    logic                  sync;
    logic                  active;
    logic [1:0]            vcc_sync;
    logic [COUNT_BITS-1:0] agree;
    logic                  vcc_ok;
    logic [2:0]            recal_sync;
    logic [TIMER_BITS-1:0] timer;
    logic [TIMER_BITS-1:0] trial_wait;
    logic [5:0]            trial;

    assign run = en & vddd_good;

    // Deglitch vcc_good: follow it only after D edges in a row that disagree with the held value
    // It runs from the vddd power-on flag alone, so the flag is already settled when en rises, and
    // ripple near the trip cannot toggle the search.
    always_ff @(posedge clk or negedge vddd_good)
        if (!vddd_good) begin
            vcc_sync <= 2'b00;
            agree    <= '0;
            vcc_ok   <= 1'b0;
        end else begin
            vcc_sync <= {vcc_sync[0], vcc_good};
            if (vcc_sync[1] == vcc_ok) begin
                agree <= '0;
            end else if (agree == COUNT_BITS'(D - 1)) begin
                agree  <= '0;
                vcc_ok <= vcc_sync[1];
            end else begin
                agree <= agree + 1'b1;
            end
        end

    // Synchronise the recalibration request
    always_ff @(posedge clk or negedge run)
        if (!run) recal_sync <= 3'b000;
        else      recal_sync <= {recal_sync[1:0], recal};

    // Release the search on the second edge after en and the vddd flag are both high
    // A vcc dip before done holds it in reset, and a rising request after done resets it for one
    // cycle, so the search starts again. A dip after done keeps the held code.
    always_ff @(posedge clk or negedge run)
        if (!run) begin
            sync   <= 1'b0;
            active <= 1'b0;
        end else begin
            sync   <= 1'b1;
            active <= sync & (vcc_ok | done) & ~(done & recal_sync[1] & ~recal_sync[2]);
        end

    // Pick the window of the next trial
    always_comb begin
        trial_wait = '0;
        for (int b = 0; b < 5; b++)
            if (trial[b + 1]) trial_wait = TIMER_BITS'(WINDOWS[4 * b +: 4] - 4'd1);
    end

    // Count the settling wait and the trial windows
    always_ff @(posedge clk or negedge active)
        if (!active)          timer <= FIRST_WAIT;
        else if (done)        timer <= timer;
        else if (timer == '0) timer <= trial_wait;
        else                  timer <= timer - 1'b1;

    // Decide one bit at the end of each window, MSB first
    always_ff @(posedge clk or negedge active)
        if (!active) begin
            code  <= 6'b100000;
            trial <= 6'b100000;
            done  <= 1'b0;
        end else if (!done && timer == '0) begin
            code  <= (code & ~(trial & {6{cmp}})) | (trial >> 1);
            trial <= trial >> 1;
            done  <= trial[0];
        end

    // Lower the output by half an LSB during the search
    assign half = active & ~done;

endmodule
