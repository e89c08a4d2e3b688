`timescale 1ns / 1ps

module tb_ctrl_reset;

    localparam int OUTPUTS = 15;

    logic       clk, rst_n, start, speed;
    logic [7:0] code, trim;
    logic       busy, up_f, dn_f, up_s, dn_s, clr;
    logic [7:0] trim_sw;
    logic       bias_fast;

    bourdac_ctrl dut (
        .clk(clk), .rst_n(rst_n), .start(start), .code(code), .speed(speed), .trim(trim),
        .busy(busy), .up_f(up_f), .dn_f(dn_f), .up_s(up_s), .dn_s(dn_s), .clr(clr), .trim_sw(trim_sw),
        .bias_fast(bias_fast)
    );

    int checks;
    logic [OUTPUTS-1:0] unknown;
    string names [OUTPUTS] = '{"busy", "up_f", "dn_f", "up_s", "dn_s", "clr",
                               "trim_sw[7]", "trim_sw[6]", "trim_sw[5]", "trim_sw[4]",
                               "trim_sw[3]", "trim_sw[2]", "trim_sw[1]", "trim_sw[0]", "bias_fast"};

    task automatic look();
        logic [OUTPUTS-1:0] seen;

        seen = {busy, up_f, dn_f, up_s, dn_s, clr, trim_sw, bias_fast};
        for (int i = 0; i < OUTPUTS; i++)
            if (seen[OUTPUTS-1-i] !== 1'b0 && seen[OUTPUTS-1-i] !== 1'b1)
                unknown[i] = 1'b1;
        checks++;
    endtask

    // inputs change only while the clock is high, when the clock gate's latch is closed
    task automatic tick(int count = 1);
        repeat (count) begin
            clk = 1'b1;
            #5 look();
            #5 clk = 1'b0;
            #5 look();
            #5;
        end
    endtask

    task automatic frame(logic [7:0] frame_code, logic frame_speed, logic [7:0] frame_trim);
        code = frame_code;
        speed = frame_speed;
        trim = frame_trim;
        start = 1'b1;
        tick();
        start = 1'b0;
        tick(12);
    endtask

    initial begin
        unknown = '0;

        // power-up: every input and register unknown
        #50;

        // reset with no clock
        rst_n = 1'b0;
        #5 look();

        // clock under reset, inputs still unknown
        clk = 1'b0;
        #10 tick(4);

        // released with START low, the frame inputs still unknown
        clk = 1'b1;
        start = 1'b0;
        #5 clk = 1'b0;
        #5 rst_n = 1'b1;
        #10 tick(4);

        // one frame in each mode
        frame(8'h96, 1'b1, 8'h3c);
        frame(8'h69, 1'b0, 8'hc3);

        for (int i = 0; i < OUTPUTS; i++)
            if (unknown[i])
                $display("unknown %s", names[i]);
        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
