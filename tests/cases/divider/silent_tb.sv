`timescale 1ps/1ps

// benches that finish without a result line
module divider_tb;
    initial $finish;
endmodule

module divider_reset_tb;
    initial $finish;
endmodule
