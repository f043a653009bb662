`timescale 1ps/1ps

module divider_reset_tb;

    localparam int SAMPLE = 100;

    logic       ck2 = 1'bx, refb = 1'bx, en = 1'bx;
    logic [5:0] word = 6'bx;
    logic       fb, preset;
    logic       ck2_running = 1'b0;

    divider dut (.in({ck2, refb, en, word}), .out({fb, preset}));

    // refb runs whenever the reference is there; ck2 runs only while the vco does
    initial begin
        #20_000;
        refb = 1'b0;
        forever #20_001 refb = !refb;
    end

    always begin
        wait (ck2_running);
        ck2 = 1'b0;
        while (ck2_running)
            #1_237 ck2 = !ck2;
    end

    // a stopped vco leaves ck2 at an unknown level
    task automatic vco_stop();
        ck2_running = 1'b0;
        #500 ck2 = 1'bx;
    endtask

    // count samples from the first reset on

    int   samples = 0, unknowns = 0;
    logic counting = 1'b0;

    always #SAMPLE
        if (counting) begin
            samples++;
            // icarus gives $isunknown of a concatenation as 1, so the bits are reduced first
            if ((^{fb, preset}) === 1'bx)
                unknowns++;
        end

    // one enable: the word settles while en is low, ck2 starts some time after en
    task automatic enable(input logic [5:0] n, input int vco_delay, input int periods);
        #3_000 word = n;
        #5_000 en = 1'b1;
        #vco_delay ck2_running = 1'b1;
        #(periods * 40_002);
    endtask

    initial begin
        // power-up: every input unknown until en is driven low
        #1_000 en = 1'b0;
        #1 counting = 1'b1;

        enable(6'd32, 30_000, 20);

        // en falls with ck2 still running, then the vco stops and the word changes
        en = 1'b0;
        #700 vco_stop();
        word = 6'bx;
        enable(6'd24, 2_000, 16);

        en = 1'b0;
        vco_stop();
        enable(6'd36, 90_000, 16);

        // a short en low pulse with ck2 running throughout
        en = 1'b0;
        #3_001 en = 1'b1;
        #(16 * 40_002);

        en = 1'b0;
        #700 vco_stop();
        word = 6'bz;
        enable(6'd63, 11, 16);

        en = 1'b0;
        #700 vco_stop();
        enable(6'd0, 40_001, 16);

        $display("reset samples %0d", samples);
        if (samples == 0)
            $display("the reset test took no samples");
        else
            $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
