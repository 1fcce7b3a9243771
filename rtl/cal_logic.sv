// ============================================================================
// cal_logic.sv   Start-up offset search of the readout channel
// ============================================================================

module cal_logic (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       cal,
    input  logic       dec,
    output logic       trim_sign,
    output logic [7:0] trim_mag,
    output logic       sns_en,
    output logic       sns_rst,
    output logic       sns_int,
    output logic       sns_swap,
    output logic       cal_done,
    output logic       cal_fail
);

    localparam logic        [6:0]  COARSE_DECISIONS = 7'd4;
    localparam logic        [6:0]  DECISIONS        = 7'd68;
    localparam logic        [2:0]  COARSE_LAST      = 3'd7;    // of 8 periods
    localparam logic        [2:0]  WALK_LAST        = 3'd5;    // of 6 periods
    localparam logic signed [9:0]  WALK_STEP        = 10'sd8;
    localparam logic signed [9:0]  CODE_END         = 10'sd255;

    // ------------------------------------------------------------------------
    // Reset and CAL synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       rst_n;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) reset_sync <= '0;
        else          reset_sync <= {reset_sync[0], 1'b1};

    assign rst_n = reset_sync[1];

    // The chain is set in reset, so a CAL held high through reset starts
    // nothing. Only a rising edge after the release starts a search.
    logic [2:0] cal_sync;
    logic       start;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) cal_sync <= '1;
        else        cal_sync <= {cal_sync[1:0], cal};

    assign start = cal_sync[1] & ~cal_sync[2];

    // ------------------------------------------------------------------------
    // Next code
    // ------------------------------------------------------------------------

    // The decision counter holds the number of integrations done, and the
    // reset/compare period after an integration samples its decision.
    logic        [6:0]  decision;
    logic        [2:0]  period;
    logic signed [15:0] total;

    logic               walk;
    logic               last_period;
    logic signed [9:0]  code;
    logic signed [9:0]  step;
    logic signed [9:0]  moved;
    logic signed [9:0]  trial;
    logic signed [15:0] total_next;
    logic signed [15:0] rounded;
    logic               end_code;

    assign walk        = decision > COARSE_DECISIONS;
    assign last_period = period == (decision < COARSE_DECISIONS ? COARSE_LAST : WALK_LAST);

    assign code  = trim_sign ? -$signed({2'b00, trim_mag}) : $signed({2'b00, trim_mag});
    assign step  = walk ? WALK_STEP : $signed(10'd256 >> decision[2:0]);
    assign moved = dec ? code + step : code - step;

    always_comb begin
        trial = moved;
        if (moved > CODE_END)  trial = CODE_END;
        if (moved < -CODE_END) trial = -CODE_END;
    end

    // round half up: add half the count, then shift arithmetically
    assign total_next = total + 16'(trial);
    assign rounded    = (total_next + 16'sd32) >>> 6;
    assign end_code   = rounded == 16'(CODE_END) || rounded == -16'(CODE_END);

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // The sensor outputs are the state: idle, warm-up (sns_en alone),
    // reset/compare (sns_rst) and integration (sns_int).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {trim_sign, trim_mag}      <= '0;
            {sns_en, sns_rst, sns_int} <= '0;
            {cal_done, cal_fail}       <= '0;
            decision                   <= '0;
            period                     <= '0;
            total                      <= '0;
        end else if (start) begin
            {trim_sign, trim_mag}      <= '0;
            {sns_en, sns_rst, sns_int} <= 3'b100;
            {cal_done, cal_fail}       <= '0;
            decision                   <= '0;
            period                     <= '0;
            total                      <= '0;
        end else if (sns_int) begin
            if (last_period) begin
                period   <= '0;
                sns_int  <= 1'b0;
                sns_rst  <= 1'b1;
                decision <= decision + 7'd1;
            end else begin
                period <= period + 3'd1;
            end
        end else if (sns_rst) begin
            sns_rst <= 1'b0;
            if (decision == DECISIONS) begin
                sns_en   <= 1'b0;
                cal_done <= 1'b1;
                cal_fail <= end_code;
                if (end_code) {trim_sign, trim_mag} <= '0;
                else          {trim_sign, trim_mag} <= sign_magnitude(rounded[9:0]);
            end else begin
                // The new trial code starts with the integration, since DEC is
                // known no earlier than this edge.
                sns_int <= 1'b1;
                if (decision != 0) {trim_sign, trim_mag} <= sign_magnitude(trial);
                if (walk)          total                 <= total_next;
            end
        end else if (sns_en) begin
            sns_rst <= 1'b1;
        end
    end

    // Straight and crossed in the order 0 1 1 0 0 1 1 0, so that the charge
    // which the sensor's swap carries across its capacitors at the peaks of
    // its own offset ramp cancels in pairs.
    assign sns_swap = period[0] ^ period[1];

    // codes stay within +/-255, so eight bits hold the magnitude
    function automatic logic [8:0] sign_magnitude(logic [9:0] value);
        return {value[9], value[9] ? 8'(-value) : value[7:0]};
    endfunction

endmodule
