`timescale 1ps/1ps

// The ports are packed into one input and one output vector because vlnggen
// reorders the ports of a d_cosim library. The first node of a SPICE vector
// drives the highest bit, so the netlist lists ck2 first and preset last.
module divider (
    input  logic [8:0] in,
    output logic [1:0] out
);

    logic       ck2, refb, en;

    // n[0] is never read, so odd words round down
    /* verilator lint_off UNUSEDSIGNAL */
    logic [5:0] n;
    /* verilator lint_on UNUSEDSIGNAL */

    assign ck2  = in[8];
    assign refb = in[7];
    assign en   = in[6];
    assign n    = in[5:0];

    // reset synchronisers

    logic ref_sync, ref_run;
    logic ck2_sync, ck2_run;

    always_ff @(posedge refb or negedge en)
        if (!en) {ref_run, ref_sync} <= 2'b00;
        else     {ref_run, ref_sync} <= {ref_sync, 1'b1};

    always_ff @(posedge ck2 or negedge en)
        if (!en) {ck2_run, ck2_sync} <= 2'b00;
        else     {ck2_run, ck2_sync} <= {ck2_sync, 1'b1};

    // preset, 8 reference periods

    logic       preset, done, last;
    logic [2:0] count;

    assign last = preset && count == 3'd7;

    always_ff @(posedge refb or negedge ref_run)
        if (!ref_run) begin
            preset <= 1'b0;
            done   <= 1'b0;
            count  <= 3'd0;
        end else begin
            preset <= !done && !last;
            done   <= done || last;
            if (preset)
                count <= count + 3'd1;
        end

    // start of the count, taken across to ck2

    logic start_sync, start;

    always_ff @(posedge ck2 or negedge ck2_run)
        if (!ck2_run) {start, start_sync} <= 2'b00;
        else          {start, start_sync} <= {start_sync, done};

    // half the divide word, clamped to 12..18 and decoded in three register stages

    logic [4:0] half;
    logic       below, above, mid3, mid4;
    logic [3:0] low;
    logic [17:0] load;

    always_ff @(posedge ck2 or negedge ck2_run)
        if (!ck2_run) half <= 5'd0;
        else          half <= n[5:1];

    always_ff @(posedge ck2 or negedge ck2_run)
        if (!ck2_run) begin
            below <= 1'b0;
            above <= 1'b0;
            mid3  <= 1'b0;
            mid4  <= 1'b0;
            low   <= 4'd0;
        end else begin
            below <= !half[4] && !(half[3] && half[2]);
            above <= half[4] && (half[3] || half[2] || (half[1] && half[0]));
            mid3  <= half[4:2] == 3'b011;
            mid4  <= half[4:2] == 3'b100;
            for (int i = 0; i < 4; i++)
                low[i] <= half[1:0] == i[1:0];
        end

    // load[k] marks ring position M - 1
    always_ff @(posedge ck2 or negedge ck2_run)
        if (!ck2_run) load <= '0;
        else begin
            load     <= '0;
            load[11] <= below || (mid3 && low[0]);
            load[12] <= mid3 && low[1];
            load[13] <= mid3 && low[2];
            load[14] <= mid3 && low[3];
            load[15] <= mid4 && low[0];
            load[16] <= mid4 && low[1];
            load[17] <= above || (mid4 && low[2]);
        end

    // token ring, one token every M cycles of ck2

    // Until start the token is parked at M - 3, not M - 1, to take back the
    // start synchroniser's two cycles. The first fb edge then comes M - 1 to M
    // cycles of ck2 after preset falls, about one reference period.
    logic [17:0] ring;
    logic        fb;

    always_ff @(posedge ck2 or negedge ck2_run)
        if (!ck2_run) ring <= '0;
        else if (!start) ring <= {2'b00, load[17:2]};
        else ring <= {1'b0, ring[17:1]} | (ring[0] ? load : 18'd0);

    // fb falls as the token passes position 8, so it is high for M - 8 cycles
    always_ff @(posedge ck2 or negedge ck2_run)
        if (!ck2_run) fb <= 1'b0;
        else          fb <= start && (ring[0] || (fb && !ring[8]));

    assign out = {fb, preset};

endmodule
