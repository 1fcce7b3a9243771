// ============================================================================
// cal_logic_tb.sv   Self-checking testbench of the offset search logic
// ============================================================================

`timescale 1ns / 1ps

module cal_logic_tb;

    localparam real PERIOD_NS           = 20000.0;   // 50 kHz chopper clock
    localparam int  DECISIONS           = 68;
    localparam int  COARSE_DECISIONS    = 4;
    localparam int  COARSE_PERIODS      = 8;
    localparam int  WALK_PERIODS        = 6;
    localparam int  CALIBRATION_PERIODS = 488;
    localparam int  EDGE_LIMIT          = 600;       // a calibration that hangs ends here
    localparam int  HOLD_PERIODS        = 20;
    localparam int  STOP_PERIODS        = 50;

    logic       clk     = 1'b0;
    logic       reset_n = 1'b1;
    logic       cal     = 1'b0;
    logic       dec     = 1'bx;
    logic       trim_sign;
    logic [7:0] trim_mag;
    logic       sns_en;
    logic       sns_rst;
    logic       sns_int;
    logic       sns_swap;
    logic       cal_done;
    logic       cal_fail;

    cal_logic dut (.*);

    // ------------------------------------------------------------------------
    // Clock, with a stop
    // ------------------------------------------------------------------------

    bit clock_run = 1'b1;

    always begin
        #(PERIOD_NS / 2);
        if (clock_run) clk = ~clk;
    end

    // stuck bench guard, in clock periods
    initial begin
        #(PERIOD_NS * 100000);
        $fatal(1, "the testbench ran past its period limit");
    end

    // ------------------------------------------------------------------------
    // Case record and failures
    // ------------------------------------------------------------------------

    string case_name = "reset_unknown";
    string flow;
    real   offset;
    int    expected_code;
    int    expected_fail;
    real   errors [DECISIONS];
    int    trials [DECISIONS];

    int failures = 0;
    int longest  = 0;     // CAL to CAL_DONE, longest of the cases
    int cases    = 0;
    bit case_failed;

    function automatic void miss(string what);
        $display("FAIL %s: %s (at %t)", case_name, what, $realtime);
        case_failed = 1'b1;
    endfunction

    function automatic int code_now();
        return trim_sign ? -int'(trim_mag) : int'(trim_mag);
    endfunction

    // Icarus 13 gives $isunknown of a concatenation as 1 whatever its bits, so
    // an XOR reduction is compared with x instead.
    function automatic bit outputs_unknown();
        return (^{trim_sign, trim_mag, sns_en, sns_rst, sns_int, sns_swap, cal_done,
                  cal_fail}) === 1'bx;
    endfunction

    function automatic void expect_idle(string where, int code, bit done, bit fail);
        if (outputs_unknown())
            miss($sformatf("unknown output %s", where));
        else begin
            if ({sns_en, sns_rst, sns_int, sns_swap} != 4'b0000)
                miss($sformatf("sensor not idle %s", where));
            if (code_now() != code)
                miss($sformatf("code %0d %s, expected %0d", code_now(), where, code));
            if (trim_sign && trim_mag == 0)
                miss($sformatf("code -0 %s", where));
            if (cal_done != done || cal_fail != fail)
                miss($sformatf("CAL_DONE %b CAL_FAIL %b %s, expected %b %b", cal_done, cal_fail,
                               where, done, fail));
        end
    endfunction

    // ------------------------------------------------------------------------
    // Sensor model
    // ------------------------------------------------------------------------

    // Outputs are read mid-period. DEC is driven from the falling edge of a
    // reset/compare period to just after the rising edge that ends it, and is
    // unknown at every other time unless the comparator is stuck.
    bit sensor_on = 1'b0;
    bit stuck     = 1'b0;
    bit stuck_level;
    int decision;
    int integrated;
    int held_code;
    int warmups;
    bit was_int;
    bit was_rst;
    bit was_warm;

    always @(negedge clk) if (sensor_on) sense();

    always @(posedge clk) begin
        #1;
        if (!stuck) dec = 1'bx;
    end

    function automatic void sense();
        bit warm;
        warm = sns_en && !sns_rst && !sns_int;

        if (outputs_unknown()) miss("unknown output during a calibration");
        if ((sns_rst || sns_int) && !sns_en) miss("sns_rst or sns_int without sns_en");
        if (sns_rst && sns_int) miss("sns_rst and sns_int together");
        if (sns_swap && !sns_int) miss("sns_swap outside an integration");
        if (sns_en && cal_done) miss("CAL_DONE with the sensor on");
        if (trim_sign && trim_mag == 0) miss("code -0");

        if (warm) begin
            if (was_warm) miss("warm-up longer than one period");
            if (code_now() != 0) miss($sformatf("code %0d in the warm-up", code_now()));
            decision = 0;
            warmups++;
        end else if (sns_int) begin
            if (!was_int) begin
                if (!was_rst) miss("integration without a reset/compare period ahead");
                if (decision >= DECISIONS)
                    miss("more decisions than the search holds");
                else if (code_now() != trials[decision])
                    miss($sformatf("decision %0d at code %0d, expected %0d", decision, code_now(),
                                   trials[decision]));
                held_code  = code_now();
                integrated = 0;
            end else if (code_now() != held_code) begin
                miss("code moved during an integration");
            end
            if (sns_swap != (integrated[0] ^ integrated[1]))
                miss($sformatf("sns_swap %b in integration period %0d", sns_swap, integrated));
            integrated++;
        end else if (sns_rst) begin
            if (was_rst) miss("two reset/compare periods in a row");
            if (was_int) begin
                if (integrated != (decision < COARSE_DECISIONS ? COARSE_PERIODS : WALK_PERIODS))
                    miss($sformatf("decision %0d integrated %0d periods", decision, integrated));
                if (!stuck) dec = offset + errors[decision] - held_code > 0.0;
                decision++;
            end else if (!was_warm) begin
                miss("reset/compare period after neither a warm-up nor an integration");
            end
        end

        was_warm = warm;
        was_int  = sns_int;
        was_rst  = sns_rst;
    endfunction

    task automatic arm_sensor();
        stuck       = flow == "stuck_high" || flow == "stuck_low";
        stuck_level = flow == "stuck_high";
        dec         = stuck ? stuck_level : 1'bx;
        decision  = 0;
        warmups   = 0;
        was_warm  = 1'b0;
        was_int   = 1'b0;
        was_rst   = 1'b0;
        sensor_on = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // CAL rises part of a period after a rising edge, by case
    task automatic raise_cal();
        @(posedge clk);
        #(PERIOD_NS * (0.1 + 0.2 * (cases % 4)));
        cal = 1'b1;
    endtask

    task automatic pulse_reset(int periods);
        #(PERIOD_NS / 3);
        reset_n = 1'b0;
        #10;
        expect_idle("just after RESET_N fell", 0, 1'b0, 1'b0);
        repeat (periods) @(posedge clk);
        #(PERIOD_NS / 3);
        reset_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        expect_idle("after the reset", 0, 1'b0, 1'b0);
    endtask

    // stop the clock with it high or low, hold it, and check that nothing moved
    task automatic stop_clock(bit level, bit reset_while_stopped);
        logic [14:0] frozen;
        if (!level) @(negedge clk);
        #(PERIOD_NS / 4);
        clock_run = 1'b0;
        frozen = {trim_sign, trim_mag, sns_en, sns_rst, sns_int, sns_swap, cal_done, cal_fail};
        #(PERIOD_NS * STOP_PERIODS);
        if ({trim_sign, trim_mag, sns_en, sns_rst, sns_int, sns_swap, cal_done, cal_fail} !== frozen)
            miss("outputs moved while the clock was stopped");
        if (reset_while_stopped) begin
            reset_n = 1'b0;
            #10;
            expect_idle("after RESET_N with the clock stopped", 0, 1'b0, 1'b0);
            #(PERIOD_NS * STOP_PERIODS);
            reset_n = 1'b1;
            #(PERIOD_NS * STOP_PERIODS);
            expect_idle("after the release with the clock stopped", 0, 1'b0, 1'b0);
        end
        clock_run = 1'b1;
    endtask

    // Raise CAL and count rising edges from the first one that samples it
    // high to the one that raises CAL_DONE; stop at EDGE_LIMIT.
    task automatic calibrate(bit interrupt, output int periods);
        bit restarted;
        bit cleared;
        restarted = 1'b0;
        cleared   = 1'b0;
        raise_cal();
        @(posedge clk);
        periods = 0;
        while (periods < EDGE_LIMIT) begin
            @(posedge clk);
            periods++;
            #1;
            if (cal_done && cleared) break;
            if (!cal_done) cleared = 1'b1;
            if (periods == 2 && !cleared) miss("CAL_DONE still high after the search started");
            if (periods == 5) cal = 1'b0;

            if (interrupt && flow == "restart" && periods == 200 && !restarted) begin
                restarted = 1'b1;
                #(PERIOD_NS / 3);
                cal = 1'b1;
                @(posedge clk);
                periods = 0;
            end
            if (interrupt && flow == "reset" && periods == 250) begin
                pulse_reset(3);
                periods = -1;
                break;
            end
            if (interrupt && flow == "stop" && periods == 300)
                stop_clock(1'b1, 1'b0);
            if (interrupt && flow == "stop_reset" && periods == 300) begin
                stop_clock(1'b0, 1'b1);
                repeat (EDGE_LIMIT) begin
                    @(posedge clk);
                    #1;
                    expect_idle("after a reset with the clock stopped", 0, 1'b0, 1'b0);
                end
                periods = -1;
                break;
            end
        end
        if (flow == "restart" && interrupt && !restarted) miss("CAL was never raised again");
        if (flow == "restart" && interrupt && warmups != 2) miss($sformatf("%0d warm-ups", warmups));
    endtask

    task automatic check_result(int periods);
        if (periods >= EDGE_LIMIT) begin
            miss($sformatf("no CAL_DONE within %0d periods", EDGE_LIMIT));
            return;
        end
        if (periods != CALIBRATION_PERIODS)
            miss($sformatf("CAL_DONE after %0d periods, expected %0d", periods,
                           CALIBRATION_PERIODS));
        if (decision != DECISIONS)
            miss($sformatf("%0d decisions, expected %0d", decision, DECISIONS));
        expect_idle("at CAL_DONE", expected_code, 1'b1, expected_fail[0]);

        // the code holds until the next CAL
        repeat (HOLD_PERIODS) @(posedge clk);
        #1;
        expect_idle("after CAL_DONE", expected_code, 1'b1, expected_fail[0]);
    endtask

    task automatic run_case();
        int periods;
        int shown_code;
        bit shown_fail;
        case_failed = 1'b0;
        arm_sensor();

        if (flow == "reset" || flow == "stop_reset") begin
            calibrate(1'b1, periods);
            if (periods != -1) miss("the interrupted calibration ran to its end");
            arm_sensor();
        end
        calibrate(flow == "restart" || flow == "stop", periods);
        check_result(periods);
        shown_code = code_now();
        shown_fail = cal_fail;

        // a reset clears a result, failed or not
        if (flow == "stuck_high" || flow == "stuck_low") begin
            @(posedge clk);
            pulse_reset(2);
        end

        sensor_on = 1'b0;
        cases++;
        if (case_failed) failures++;
        $display("%s %s: code %0d, fail %b", case_failed ? "FAIL" : "pass", case_name,
                 shown_code, shown_fail);
        if (periods > longest) longest = periods;
    endtask

    // ------------------------------------------------------------------------
    // Reset with no unknown output, then the cases of the file
    // ------------------------------------------------------------------------

    string path;
    string header;
    int    file;
    int    count;

    initial begin
        $timeformat(-6, 3, " us", 0);
        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "give the case file as +cases=PATH");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        if ($fgets(header, file) == 0 || header.substr(0, 17) != "# cal_logic cases,")
            $fatal(1, "%s does not begin with the cal_logic case header", path);

        // asynchronous reset, with the clock running and CAL low
        case_failed = 1'b0;
        #(PERIOD_NS * 2.3);
        reset_n = 1'b0;
        #10;
        if (outputs_unknown()) miss("unknown output while RESET_N is low");
        repeat (3) @(posedge clk);
        #(PERIOD_NS / 3);
        reset_n = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        expect_idle("after the first reset", 0, 1'b0, 1'b0);
        repeat (HOLD_PERIODS) @(posedge clk);
        #1;
        expect_idle("before the first CAL", 0, 1'b0, 1'b0);
        cases++;
        if (case_failed) failures++;
        $display("%s %s", case_failed ? "FAIL" : "pass", case_name);

        forever begin
            count = $fscanf(file, "%s %s %f %d %d", case_name, flow, offset, expected_code,
                            expected_fail);
            // Icarus gives 0 rather than -1 at the end of the file
            if (count == -1 || count == 0 && $feof(file)) break;
            if (count != 5) $fatal(1, "%s: case %0d cannot be read", path, cases);
            foreach (errors[k])
                if ($fscanf(file, "%f", errors[k]) != 1)
                    $fatal(1, "%s: case %s lacks its errors", path, case_name);
            foreach (trials[k])
                if ($fscanf(file, "%d", trials[k]) != 1)
                    $fatal(1, "%s: case %s lacks its trial codes", path, case_name);
            run_case();
        end

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("calibration_periods = %0d", longest);
        $finish;
    end

endmodule
