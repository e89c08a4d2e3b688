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
    logic       accept;
    logic       load_clk;
    logic       trim_clk;
    logic [7:0] code_q;
    logic       speed_q;
    logic [7:0] trim_q;

    // IDLE and the settling period are the only codes with period[3] and period[1] both low
    assign accept = start && !period[3] && !period[1];

    // from one busy period to the next, period[3] changes only while period[0] is high and period[0] only while
    // period[3] is high, which keeps BUSY free of glitches without a flop of its own
    assign busy = period[3] || period[0];

    // code register, clocked only on the accepting edge
    sky130_fd_sc_hd__dlclkp_1 load_gate (
        .CLK(clk),
        .GATE(accept),
        .GCLK(load_clk)
    );

    always_ff @(posedge load_clk or negedge rst_n)
        if (!rst_n)
            code_q <= '0;
        else
            code_q <= code;

    // trim and mode registers, reloaded only when an accepted frame changes them, behind a gate that runs from
    // load_clk rather than CLK so that it switches once a frame
    sky130_fd_sc_hd__dlclkp_1 trim_gate (
        .CLK(load_clk),
        .GATE({trim, speed} != {trim_q, speed_q}),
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

    // period counter
    logic [3:0] following;

    assign following[3] = accept || period[3] && (period[2] || !period[1] || !period[0]);
    assign following[2] = period[3] && (period[2] ? period[0] || !period[1] : !period[1] && !period[0]);
    assign following[1] = period[3] && (period[1] || period[2] && period[0]);
    assign following[0] = accept || period[2] ^ period[1];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            period <= IDLE;
        else
            period <= following;

    // drive of the coming period
    logic [7:0] by_period;
    logic       level;
    logic       drive_up;
    logic       drive_dn;
    logic       fast;
    logic       slow_clk;

    // from the clear period to the seventh bit, period[3] is high and period[2:0] picks the next period's code bit
    assign by_period = {code_q[4], code_q[5], code_q[3], code_q[2], code_q[7], code_q[6], code_q[0], code_q[1]};
    assign level = by_period[period[2:0]];

    // drive_up needs no !accept term because accept needs period[3] low
    assign drive_up = period[3] && level;
    assign drive_dn = accept || period[3] && !level;

    // the accepting edge loads speed_q too, so the clear period takes the pin
    assign fast = accept ? speed : speed_q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            up_f <= 1'b0;
            dn_f <= 1'b0;
            clr <= 1'b0;
        end else begin
            up_f <= drive_up && fast;
            dn_f <= drive_dn && fast;
            clr <= accept;
        end

    // the slow pair is clocked only for slow frames, and both its flops are low at every accepting edge and hold
    // low through fast frames
    sky130_fd_sc_hd__dlclkp_1 slow_gate (
        .CLK(clk),
        .GATE(!fast),
        .GCLK(slow_clk)
    );

    always_ff @(posedge slow_clk or negedge rst_n)
        if (!rst_n) begin
            up_s <= 1'b0;
            dn_s <= 1'b0;
        end else begin
            up_s <= drive_up;
            dn_s <= drive_dn;
        end

    // the buffer's bias follows the frame's mode, so a SPEED change while busy waits for the next frame
    assign bias_fast = speed_q;

    // every trim switch closes with the clear switch, so an unselected group starts each frame with an empty plate
    assign trim_sw = trim_q | {8{clr}};

endmodule
