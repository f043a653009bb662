`timescale 1ps/1ps

module divider_tb;

    localparam int CK2_HALF = 1240;
    localparam int REF_HALF = 20000;
    localparam int WORD_PIPE = 3;

    logic       ck2 = 1'b0, refb = 1'b0, en = 1'b0;
    logic [5:0] word = 6'd32;
    logic       fb, preset;

    divider dut (.in({ck2, refb, en, word}), .out({fb, preset}));

    // clocks

    // ck2 rises on even picoseconds and refb on odd ones, so that no edge of one
    // lands on an edge of the other and the synchronisers never see a race
    always #CK2_HALF ck2 = !ck2;

    initial begin
        #1;
        forever #REF_HALF refb = !refb;
    end

    // reference model

    function automatic int half_of(input logic [5:0] n);
        int half;
        // the word is widened by assignment, because Verilator 5.046 took int'(n) as
        // signed in one caller and gave M = 12 at N = 32
        half = n;
        half = half / 2;
        if (half < 12) half = 12;
        if (half > 18) half = 18;
        return half;
    endfunction

    int ref_edges, ck2_edges;

    always @(posedge refb or negedge en)
        if (!en) ref_edges <= 0;
        else if (ref_edges < 1000) ref_edges <= ref_edges + 1;

    // preset rises on the third refb edge after en and falls on the eleventh
    wire model_preset = ref_edges >= 3 && ref_edges <= 10;
    wire model_done   = ref_edges >= 11;

    always @(posedge ck2 or negedge en)
        if (!en) ck2_edges <= 0;
        else if (ck2_edges < 1000) ck2_edges <= ck2_edges + 1;

    logic [1:0] model_start;
    int         model_pipe [WORD_PIPE];
    int         model_position;
    logic       model_fb;

    // the token's position counts down to 0 and reloads at M - 1; before start it is held at M - 3
    always @(posedge ck2 or negedge en)
        if (!en || ck2_edges < 2) begin
            model_start    <= 2'b00;
            model_position <= -1;
            model_fb       <= 1'b0;
            for (int i = 0; i < WORD_PIPE; i++)
                model_pipe[i] <= 0;
        end else begin
            model_start   <= {model_start[0], model_done};
            model_pipe[0] <= half_of(word);
            for (int i = 1; i < WORD_PIPE; i++)
                model_pipe[i] <= model_pipe[i - 1];
            if (!model_start[1])
                model_position <= model_pipe[WORD_PIPE - 1] > 0 ? model_pipe[WORD_PIPE - 1] - 3 : -1;
            else if (model_position == 0)
                model_position <= model_pipe[WORD_PIPE - 1] - 1;
            else if (model_position > 0)
                model_position <= model_position - 1;
            model_fb <= model_start[1] && (model_position == 0 || (model_fb && model_position != 8));
        end

    // comparison of fb, half a ck2 period after each rising edge

    int   cycle = 0;
    int   steady_since = 0;
    int   last_rise = -1;
    int   phase_failures = 0, period_failures = 0, preset_failures = 0;
    int   fb_rises = 0, periods_checked = 0, presets_checked = 0;
    logic fb_was = 1'b0, model_fb_was = 1'b0;

    int   expected;

    always @(negedge ck2) begin
        cycle++;
        expected = half_of(word);

        // every edge of either fb must be an edge of both
        if ((fb !== fb_was || model_fb !== model_fb_was) && fb !== model_fb)
            phase_failures++;

        // a period that starts at least WORD_PIPE + 1 cycles after a word change
        // or en must be exactly M cycles, and high for M - 8 of them
        if (fb === 1'b1 && fb_was === 1'b0) begin
            fb_rises++;
            if (last_rise >= 0 && last_rise > steady_since + WORD_PIPE) begin
                periods_checked++;
                if (cycle - last_rise != expected)
                    period_failures++;
            end
            last_rise = cycle;
        end
        if (fb === 1'b0 && fb_was === 1'b1 && last_rise > steady_since + WORD_PIPE)
            if (cycle - last_rise != expected - 8)
                period_failures++;

        fb_was       = fb;
        model_fb_was = model_fb;
    end

    // comparison of preset, half a refb period after each rising edge

    int   preset_periods = 0;
    logic preset_was = 1'b0;
    logic model_preset_was = 1'b0;

    always @(negedge refb) begin
        if ((preset !== preset_was || model_preset !== model_preset_was) && preset !== model_preset)
            preset_failures++;
        if (preset === 1'b1)
            preset_periods++;
        if (preset === 1'b0 && preset_was === 1'b1) begin
            presets_checked++;
            if (preset_periods != 8)
                preset_failures++;
            preset_periods = 0;
        end
        preset_was       = preset;
        model_preset_was = model_preset;
    end

    // stimulus

    // xorshift, so that both simulators draw the same words
    int unsigned state = 32'h2545f491;

    function automatic int unsigned draw();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    // en changes 2 ps after a refb fall, on odd picoseconds
    task automatic restart(input logic [5:0] n);
        @(negedge refb);
        #2 en = 1'b0;
        word = n;
        preset_periods = 0;
        last_rise = -1;
        repeat (2) @(negedge refb);
        #2 en = 1'b1;
        steady_since = cycle;
    endtask

    // word changes 3 ps after a ck2 fall
    task automatic change(input logic [5:0] n);
        @(negedge ck2);
        #3 word = n;
        steady_since = cycle;
    endtask

    int unsigned hold;

    initial begin
        // every word from a fresh enable
        for (int n = 0; n < 64; n++) begin
            restart(6'(n));
            repeat (18) @(negedge refb);
        end

        // large steps while running
        restart(6'd32);
        repeat (14) @(negedge refb);
        change(6'd24); repeat (3) @(negedge refb);
        change(6'd36); repeat (3) @(negedge refb);
        change(6'd25); repeat (3) @(negedge refb);
        change(6'd63); repeat (3) @(negedge refb);
        change(6'd0);  repeat (3) @(negedge refb);
        change(6'd33); repeat (3) @(negedge refb);

        // random words held 1 to 64 cycles of ck2, often inside one period
        for (int i = 0; i < 2000; i++) begin
            change(6'(draw()));
            hold = draw() % 64;
            repeat (hold) @(negedge ck2);
        end
        repeat (3) @(negedge refb);

        $display("fb rises %0d, periods checked %0d, presets checked %0d", fb_rises, periods_checked, presets_checked);
        $display("phase failures %0d, period failures %0d, preset failures %0d", phase_failures, period_failures, preset_failures);
        if (fb_rises == 0 || periods_checked == 0 || presets_checked == 0)
            $display("the bench checked nothing");
        else
            $display("failures = %0d", phase_failures + period_failures + preset_failures);
        $finish;
    end

endmodule
