module bourdac_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [7:0] code,
    input  logic       speed,
    input  logic [7:0] trim,
    output logic       busy,
    output logic       up_f,
    output logic       dn_f,
    output logic       up_s,
    output logic       dn_s,
    output logic       clr,
    output logic [7:0] trim_sw,
    output logic       bias_fast
);

    // one bit of the period code changes from each period to the next:
    // clear 1001, bits 1000 1100 1101 1111 1110 1010 1011 0011, settling 0001
    localparam logic [3:0] IDLE = 4'b0000;

    logic [3:0] period;
    logic       ready;
    logic       accept;
    logic       load_open;
    logic [7:0] code_q;
    logic       slow;
    logic       clr_clk;
    logic       trim_clk;
    logic       speed_q;
    logic [7:0] trim_q;

    // IDLE and the settling period are the only codes with period[3] and period[1] both low, and the only periods
    // that an accepting edge can end
    assign ready = !period[3] && !period[1];
    assign accept = start && ready;

    // from one busy period to the next, period[3] changes only while period[0] is high and period[0] only while
    // period[3] is high, which keeps BUSY free of glitches without a flop of its own
    assign busy = period[3] || period[0];

    // period[3:1] and the trim gate run on CLK ORed with a hold term, which keeps the clock high through the periods
    // that end with nothing to load. A hold term must not move while CLK is low, so it is decoded from flops alone,
    // which change just after the rising edge.

    // code and mode latches, open in the low phase before the accepting edge
    sky130_fd_sc_hd__nor2b_1 load_window (
        .A(clk),
        .B_N(accept),
        .Y(load_open)
    );

    for (genvar index = 0; index < 8; index++) begin : code_latches
        sky130_fd_sc_hd__dlrtp_1 code_latch (
            .D(code[index]),
            .GATE(load_open),
            .RESET_B(rst_n),
            .Q(code_q[index])
        );
    end

    sky130_fd_sc_hd__dlrtp_1 mode_latch (
        .D(!speed),
        .GATE(load_open),
        .RESET_B(rst_n),
        .Q(slow)
    );

    // period counter: period[0] changes in four periods of ten and takes every edge, and each other bit is clocked
    // only in the periods that end with a change of that bit, period[3] in the ready periods too
    logic [3:1] kept;
    logic [3:0] following;
    logic [3:1] period_clk;

    assign kept[3] = !(ready || period == 4'b1011);
    assign kept[2] = !(period == 4'b1000 || period[2] && period[1] && !period[0]);
    assign kept[1] = !(!period[3] && period[1] || period[2] && !period[1] && period[0]);

    // period[0] follows every period, the others are right only in the periods that clock them
    assign following[3] = accept;
    assign following[2] = !period[1];
    assign following[1] = period[3];
    assign following[0] = accept || period[2] ^ period[1];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            period[0] <= IDLE[0];
        else
            period[0] <= following[0];

    for (genvar index = 1; index < 4; index++) begin : counter
        sky130_fd_sc_hd__or2_0 period_gate (
            .A(clk),
            .B(kept[index]),
            .X(period_clk[index])
        );

        always_ff @(posedge period_clk[index] or negedge rst_n)
            if (!rst_n)
                period[index] <= IDLE[index];
            else
                period[index] <= following[index];
    end

    // the clear flop takes every CLK edge, with the drive flops, so that clear and drive switch on one edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            clr <= 1'b0;
        else
            clr <= accept;

    // CLK held high outside the ready periods and the clear period, for the trim gate below
    sky130_fd_sc_hd__or2_0 clr_gate (
        .A(clk),
        .B(!(ready || clr)),
        .X(clr_clk)
    );

    // trim and mode registers, reloaded only when an accepted frame changes them. The gate runs from clr_clk, so its
    // latch switches only around the clear period.
    sky130_fd_sc_hd__dlclkp_1 trim_gate (
        .CLK(clr_clk),
        .GATE(accept && {trim, speed} != {trim_q, speed_q}),
        .GCLK(trim_clk)
    );

    always_ff @(posedge trim_clk or negedge rst_n)
        if (!rst_n) begin
            speed_q <= 1'b0;
            trim_q <= '0;
        end else begin
            speed_q <= speed;
            trim_q <= trim;
        end

    // drive of the coming period
    logic [7:0] by_period;
    logic       even_level;
    logic       odd_level;
    logic       level;
    logic       drive_up;
    logic       drive_dn;
    logic       up_f_next;
    logic       dn_f_next;
    logic       slow_clk;

    // from the clear period to the seventh bit, period[3] is high and period[2:0] picks the next period's code bit
    assign by_period = {code_q[4], code_q[5], code_q[3], code_q[2], code_q[7], code_q[6], code_q[0], code_q[1]};

    // drawn by hand so that period[0], the busiest bit, selects only in the last stage
    sky130_fd_sc_hd__mux4_1 even_select (
        .A0(by_period[0]),
        .A1(by_period[4]),
        .A2(by_period[2]),
        .A3(by_period[6]),
        .S0(period[2]),
        .S1(period[1]),
        .X(even_level)
    );

    sky130_fd_sc_hd__mux4_1 odd_select (
        .A0(by_period[1]),
        .A1(by_period[5]),
        .A2(by_period[3]),
        .A3(by_period[7]),
        .S0(period[2]),
        .S1(period[1]),
        .X(odd_level)
    );

    assign level = period[0] ? odd_level : even_level;

    // drive_up needs no !accept term because accept needs period[3] low
    assign drive_up = period[3] && level;
    assign drive_dn = accept || period[3] && !level;

    // each pair sees its drive only in its own mode, so the other pair's inputs stay still
    assign up_f_next = drive_up && !slow;
    assign dn_f_next = drive_dn && !slow;

    // both fast flops take every CLK edge, so that the two gates of the fast leg switch on one edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            up_f <= 1'b0;
        else
            up_f <= up_f_next;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            dn_f <= 1'b0;
        else
            dn_f <= dn_f_next;

    // the mode latch changes only while CLK is low, so a plain AND of the two makes a clock free of glitches
    sky130_fd_sc_hd__and2_0 slow_gate (
        .A(clk),
        .B(slow),
        .X(slow_clk)
    );

    always_ff @(posedge slow_clk or negedge rst_n)
        if (!rst_n) begin
            up_s <= 1'b0;
            dn_s <= 1'b0;
        end else begin
            up_s <= drive_up && slow;
            dn_s <= drive_dn && slow;
        end

    // the buffer's bias follows the frame's mode, so a SPEED change while busy waits for the next frame
    assign bias_fast = speed_q;

    // every trim switch closes with the clear switch, so an unselected group starts each frame with an empty plate
    assign trim_sw = trim_q | {8{clr}};

endmodule
