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

    localparam logic [3:0] CLEAR = 4'd0;
    localparam logic [3:0] SETTLE = 4'd9;

    logic [3:0] period;
    logic       accept;
    logic       load_clk;
    logic [7:0] code_q;
    logic       speed_q;
    logic [7:0] trim_q;

    assign accept = start && (!busy || period == SETTLE);

    // frame registers, clocked only on the accepting edge
    sky130_fd_sc_hd__dlclkp_1 load_gate (
        .CLK(clk),
        .GATE(accept),
        .GCLK(load_clk)
    );

    always_ff @(posedge load_clk or negedge rst_n)
        if (!rst_n) begin
            code_q <= '0;
            speed_q <= 1'b0;
            trim_q <= '0;
        end else begin
            code_q <= code;
            speed_q <= speed;
            trim_q <= trim;
        end

    // period counter
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy <= 1'b0;
            period <= CLEAR;
        end else if (accept) begin
            busy <= 1'b1;
            period <= CLEAR;
        end else if (busy) begin
            busy <= period != SETTLE;
            period <= period + 4'd1;
        end

    // drive of the coming period
    logic bit_period;
    logic drive_up;
    logic drive_dn;
    logic fast;

    assign bit_period = busy && !period[3];
    assign drive_up = !accept && bit_period && code_q[period[2:0]];
    assign drive_dn = accept || bit_period && !code_q[period[2:0]];

    // the accepting edge loads speed_q too, so the clear period takes the pin
    assign fast = accept ? speed : speed_q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            up_f <= 1'b0;
            dn_f <= 1'b0;
            up_s <= 1'b0;
            dn_s <= 1'b0;
            clr <= 1'b0;
        end else begin
            up_f <= drive_up && fast;
            dn_f <= drive_dn && fast;
            up_s <= drive_up && !fast;
            dn_s <= drive_dn && !fast;
            clr <= accept;
        end

    // the buffer's bias follows the frame's mode, so a SPEED change while busy waits for the next frame
    assign bias_fast = speed_q;

    // every trim switch closes with the clear switch, so an unselected group starts each frame with an empty plate
    assign trim_sw = trim_q | {8{clr}};

endmodule
