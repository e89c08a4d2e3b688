`timescale 1ns / 1ps

module bourdac_ctrl_model (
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

    // step 0 is the clear period, 1 to 8 the bits from the LSB, 9 the settling period
    logic       running;
    int         step;
    logic [7:0] frame_code;
    logic       frame_speed;
    logic [7:0] frame_trim;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running = 1'b0;
            step = 0;
            frame_code = 8'd0;
            frame_speed = 1'b0;
            frame_trim = 8'd0;
        end else if (start && (!running || step == 9)) begin
            running = 1'b1;
            step = 0;
            frame_code = code;
            frame_speed = speed;
            frame_trim = trim;
        end else if (running && step == 9) begin
            running = 1'b0;
        end else if (running) begin
            step = step + 1;
        end

    always @* begin
        logic driving, level;

        driving = running && step <= 8;
        level = step >= 1 && step <= 8 && frame_code[step - 1];
        busy = running;
        clr = running && step == 0;
        up_f = driving && level && frame_speed;
        dn_f = driving && !level && frame_speed;
        up_s = driving && level && !frame_speed;
        dn_s = driving && !level && !frame_speed;
        trim_sw = clr ? 8'hff : frame_trim;
        bias_fast = frame_speed;
    end

endmodule

module tb_ctrl;

    localparam time PERIOD = 20;
    localparam time AFTER_EDGE = 5;
    localparam time INPUT_DELAY = 8;
    localparam time RESET_DELAY = 12;
    localparam int SHOWN = 20;
    localparam int OUTPUTS = 15;
    localparam int RANDOM_CYCLES = 6000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [7:0] code = 8'd0;
    logic       speed = 1'b0;
    logic [7:0] trim = 8'd0;

    logic       busy, up_f, dn_f, up_s, dn_s, clr;
    logic [7:0] trim_sw;
    logic       bias_fast;
    logic       model_busy, model_up_f, model_dn_f, model_up_s, model_dn_s, model_clr;
    logic [7:0] model_trim_sw;
    logic       model_bias_fast;

    bourdac_ctrl dut (
        .clk(clk), .rst_n(rst_n), .start(start), .code(code), .speed(speed), .trim(trim),
        .busy(busy), .up_f(up_f), .dn_f(dn_f), .up_s(up_s), .dn_s(dn_s), .clr(clr), .trim_sw(trim_sw),
        .bias_fast(bias_fast)
    );

    bourdac_ctrl_model model (
        .clk(clk), .rst_n(rst_n), .start(start), .code(code), .speed(speed), .trim(trim),
        .busy(model_busy), .up_f(model_up_f), .dn_f(model_dn_f), .up_s(model_up_s), .dn_s(model_dn_s),
        .clr(model_clr), .trim_sw(model_trim_sw), .bias_fast(model_bias_fast)
    );

    always #(PERIOD / 2) clk = ~clk;

    // comparison
    int cycles, checks, mismatches;
    string names [OUTPUTS] = '{"busy", "up_f", "dn_f", "up_s", "dn_s", "clr",
                               "trim_sw[7]", "trim_sw[6]", "trim_sw[5]", "trim_sw[4]",
                               "trim_sw[3]", "trim_sw[2]", "trim_sw[1]", "trim_sw[0]", "bias_fast"};

    task automatic compare(string moment);
        logic [OUTPUTS-1:0] seen, wanted;
        string state;

        seen = {busy, up_f, dn_f, up_s, dn_s, clr, trim_sw, bias_fast};
        wanted = {model_busy, model_up_f, model_dn_f, model_up_s, model_dn_s, model_clr, model_trim_sw, model_bias_fast};
        if (model.running)
            state = $sformatf("step %0d", model.step);
        else
            state = "idle";
        checks++;
        for (int i = 0; i < OUTPUTS; i++)
            if (seen[OUTPUTS-1-i] !== wanted[OUTPUTS-1-i]) begin
                if (mismatches < SHOWN)
                    $display("mismatch at %0t %s, %s: %s is %b, expected %b", $time, moment, state, names[i],
                             seen[OUTPUTS-1-i], wanted[OUTPUTS-1-i]);
                mismatches++;
            end
    endtask

    // coverage, counted on the model's state
    int frames, back_to_back, ignored_starts, mid_frame_resets, idle_changes, busy_changes, busy_speed_changes;
    int zero_frames, full_frames, fast_frames, slow_frames, clear_checks;
    logic       running_before, running_after;
    int         step_before;
    logic [17:0] inputs_before;
    logic        speed_before;

    always @(negedge rst_n)
        if (running_after)
            mid_frame_resets++;

    always @(posedge clk) begin
        #AFTER_EDGE;
        compare("after the edge");
        cycles++;
        if (model.running && model.step == 0) begin
            frames++;
            back_to_back += running_before;
            zero_frames += model.frame_code == 8'd0;
            full_frames += model.frame_code == 8'd255;
            fast_frames += model.frame_speed;
            slow_frames += !model.frame_speed;
            clear_checks += model.frame_trim != 8'hff;
        end
        if (start && rst_n && running_before && step_before < 9)
            ignored_starts++;
        running_after = model.running;

        #(PERIOD - AFTER_EDGE - 2);
        compare("before the edge");
        if ({code, speed, trim} != inputs_before) begin
            busy_changes += model.running;
            idle_changes += !model.running;
        end
        busy_speed_changes += model.running && speed != speed_before;
        inputs_before = {code, speed, trim};
        speed_before = speed;
        running_before = model.running;
        step_before = model.step;
    end

    // stimulus
    int seed = 1302;

    task automatic next_cycle(int count = 1);
        repeat (count) begin
            @(posedge clk);
            #INPUT_DELAY;
        end
    endtask

    task automatic shuffle_inputs();
        code = $random(seed);
        speed = $random(seed);
        trim = $random(seed);
    endtask

    task automatic reset_now(int length);
        #(RESET_DELAY - INPUT_DELAY);
        rst_n = 1'b0;
        if (length == 0) begin
            #2 rst_n = 1'b1;
        end else begin
            repeat (length) @(posedge clk);
            #RESET_DELAY rst_n = 1'b1;
        end
        next_cycle();
    endtask

    task automatic one_frame(logic [7:0] value, logic mode, int rest);
        code = value;
        speed = mode;
        trim = $random(seed);
        start = 1'b1;
        next_cycle();
        start = 1'b0;
        shuffle_inputs();
        next_cycle(10 + rest);
    endtask

    task automatic report();
        int uncovered;

        uncovered = 0;
        if (frames == 0) begin $display("uncovered frames"); uncovered++; end
        if (back_to_back == 0) begin $display("uncovered back_to_back"); uncovered++; end
        if (ignored_starts == 0) begin $display("uncovered ignored_starts"); uncovered++; end
        if (mid_frame_resets == 0) begin $display("uncovered mid_frame_resets"); uncovered++; end
        if (busy_changes == 0) begin $display("uncovered busy_changes"); uncovered++; end
        if (idle_changes == 0) begin $display("uncovered idle_changes"); uncovered++; end
        if (busy_speed_changes == 0) begin $display("uncovered busy_speed_changes"); uncovered++; end
        if (zero_frames == 0) begin $display("uncovered zero_frames"); uncovered++; end
        if (full_frames == 0) begin $display("uncovered full_frames"); uncovered++; end
        if (fast_frames == 0) begin $display("uncovered fast_frames"); uncovered++; end
        if (slow_frames == 0) begin $display("uncovered slow_frames"); uncovered++; end
        if (clear_checks == 0) begin $display("uncovered clear_checks"); uncovered++; end

        $display("back_to_back = %0d", back_to_back);
        $display("ignored_starts = %0d", ignored_starts);
        $display("mid_frame_resets = %0d", mid_frame_resets);
        $display("busy_speed_changes = %0d", busy_speed_changes);
        $display("cycles = %0d", cycles);
        $display("frames = %0d", frames);
        $display("checks = %0d", checks);
        $display("mismatches = %0d", mismatches);
        $display("uncovered = %0d", uncovered);
        $display("failures = %0d", mismatches + uncovered);
    endtask

    // reset from a falling edge, since an RTL register with an asynchronous reset acts only on the edge
    initial begin
        $timeformat(-9, 0, " ns", 0);
        inputs_before = {code, speed, trim};
        speed_before = speed;
        #1 rst_n = 1'b0;
        next_cycle(3);
        #(RESET_DELAY - INPUT_DELAY) rst_n = 1'b1;
        next_cycle(2);

        // single frames from idle, inputs moving during the frame
        for (int mode = 0; mode < 2; mode++) begin
            one_frame(8'd0, mode, 2);
            one_frame(8'd255, mode, 2);
            one_frame(8'd1, mode, 0);
            one_frame(8'd128, mode, 1);
            one_frame(8'h55, mode, 3);
            one_frame(8'haa, mode, 2);
        end

        // every code back to back with START held, in both modes
        for (int mode = 1; mode >= 0; mode--) begin
            start = 1'b1;
            for (int value = 0; value < 256; value++) begin
                code = value;
                speed = mode;
                trim = $random(seed);
                next_cycle();
                for (int i = 0; i < 9; i++) begin
                    shuffle_inputs();
                    next_cycle();
                end
            end
            start = 1'b0;
            next_cycle(12);
        end

        // START pulsed once in each period of a frame; only the settling period accepts it
        for (int when = 0; when < 10; when++) begin
            code = $random(seed);
            speed = when % 2;
            start = 1'b1;
            next_cycle();
            start = 1'b0;
            shuffle_inputs();
            next_cycle(when);
            start = 1'b1;
            next_cycle();
            start = 1'b0;
            next_cycle(22);
        end

        // reset in each period of a frame, and while idle
        for (int when = 0; when < 11; when++) begin
            code = $random(seed);
            speed = !(when % 2);
            trim = $random(seed);
            start = 1'b1;
            next_cycle();
            start = when % 3 == 0;
            next_cycle(when);
            reset_now(when % 3);
            start = 1'b0;
            next_cycle(12);
        end

        // reset while START is held
        start = 1'b1;
        next_cycle(14);
        reset_now(2);
        next_cycle(14);
        start = 1'b0;
        next_cycle(12);

        // random traffic
        for (int i = 0; i < RANDOM_CYCLES; i++) begin
            start = ($random(seed) & 3) == 0;
            if (($random(seed) & 3) == 0)
                shuffle_inputs();
            if (($random(seed) & 255) == 0)
                reset_now($random(seed) & 3);
            else
                next_cycle();
        end
        start = 1'b0;
        next_cycle(12);

        report();
        $finish;
    end

endmodule
