`timescale 1ps/1ps

module divider_tb;
    logic ck2
    initial $finish;
endmodule
