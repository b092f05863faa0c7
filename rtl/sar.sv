// SAR calibration logic

module sar #(
    parameter int W = 10,
    parameter int K = 4
) (
    input  logic       clk,
    input  logic       en,
    input  logic       vcc_good,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       half,
    output logic       done
);

    localparam int TIMER_BITS = $clog2(W + K);
    localparam logic [TIMER_BITS-1:0] FIRST_WAIT = TIMER_BITS'(W + K - 1);
    localparam logic [TIMER_BITS-1:0] TRIAL_WAIT = TIMER_BITS'(K - 1);

    logic                  run;
    logic [1:0]            sync;
    logic                  active;
    logic [TIMER_BITS-1:0] timer;
    logic [5:0]            trial;

    // Assert reset at once when en or vcc_good falls, release it on the second rising edge
    assign run = en & vcc_good;

    always_ff @(posedge clk or negedge run)
        if (!run) sync <= 2'b00;
        else      sync <= {sync[0], 1'b1};

    assign active = sync[1];

    // Count the settling wait and the trial windows
    // The first trial keeps the mid-scale code of the wait, so its window is added to the wait.
    always_ff @(posedge clk or negedge active)
        if (!active)    timer <= FIRST_WAIT;
        else if (done)  timer <= timer;
        else if (timer == '0) timer <= TRIAL_WAIT;
        else            timer <= timer - 1'b1;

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
