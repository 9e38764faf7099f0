// Mixer control self-checking bench

`timescale 1ns / 1ps

module mixer_ctrl_tb;

    // Outputs in the order on, on_n, hi, hi_n
    localparam logic [3:0] POWER_DOWN     = 4'b0101;
    localparam logic [3:0] LOW_POWER      = 4'b1001;
    localparam logic [3:0] HIGH_LINEARITY = 4'b1010;

    logic en;
    logic hl;
    wire  on, on_n, hi, hi_n;

    string      view = "unnamed";
    int         failures = 0;
    int         checks = 0;
    logic [3:0] last = 4'bxxxx;
    bit   [3:0] rose = '0;
    bit   [3:0] fell = '0;

    mixer_ctrl dut (
        .en(en),
        .hl(hl),
        .on(on),
        .on_n(on_n),
        .hi(hi),
        .hi_n(hi_n)
    );

    // Name one output by its bit
    function automatic string output_name(input int bit_index);
        case (bit_index)
            3: return "on";
            2: return "on_n";
            1: return "hi";
            default: return "hi_n";
        endcase
    endfunction

    // Truth table, row by row
    // case matches x and z exactly, so hl at x or z has its own rows while en is low.
    function automatic logic [3:0] model(input logic en_value, input logic hl_value);
        case ({en_value, hl_value})
            2'b00, 2'b01, 2'b0x, 2'b0z: return POWER_DOWN;
            2'b10:                      return LOW_POWER;
            2'b11:                      return HIGH_LINEARITY;
            default:                    return 4'bxxxx;
        endcase
    endfunction

    // Apply one input state and compare every output
    task automatic apply(input logic en_value, input logic hl_value, input string step);
        logic [3:0] want;
        logic [3:0] got;
        en = en_value;
        hl = hl_value;
        #1;
        want = model(en_value, hl_value);
        got = {on, on_n, hi, hi_n};
        checks++;
        if ($isunknown(want)) begin
            failures++;
            $display("FAIL %s, %s: the model has no row for en %b hl %b", view, step, en_value, hl_value);
        end else if ($isunknown(got) || got !== want) begin
            failures++;
            $display("FAIL %s, %s: en %b hl %b gave on %b on_n %b hi %b hi_n %b, expected %b %b %b %b",
                     view, step, en_value, hl_value, got[3], got[2], got[1], got[0],
                     want[3], want[2], want[1], want[0]);
        end
        // Record the output edges seen between known values
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if (last[bit_index] === 1'b0 && got[bit_index] === 1'b1) rose[bit_index] = 1'b1;
            if (last[bit_index] === 1'b1 && got[bit_index] === 1'b0) fell[bit_index] = 1'b1;
        end
        last = got;
    endtask

    // Step from each known state to each other one
    task automatic every_transition();
        for (int from = 0; from < 4; from++) begin
            for (int to = 0; to < 4; to++) begin
                if (from != to) begin
                    apply(from[1], from[0], $sformatf("transition %02b to %02b, before", from[1:0], to[1:0]));
                    apply(to[1], to[0], $sformatf("transition %02b to %02b, after", from[1:0], to[1:0]));
                end
            end
        end
    endtask

    // Walk the Gray cycle both ways
    task automatic gray_cycles();
        logic [1:0] forward [5] = '{2'b00, 2'b01, 2'b11, 2'b10, 2'b00};
        logic [1:0] backward [5] = '{2'b00, 2'b10, 2'b11, 2'b01, 2'b00};
        foreach (forward[index]) apply(forward[index][1], forward[index][0], "Gray cycle, forward");
        foreach (backward[index]) apply(backward[index][1], backward[index][0], "Gray cycle, backward");
    endtask

    // Enter the reset state with hl at 0, 1, x and z
    task automatic reset_states();
        logic hl_values [4] = '{1'b0, 1'b1, 1'bx, 1'bz};
        foreach (hl_values[value]) begin
            for (int start = 0; start < 4; start++) begin
                apply(start[1], start[0], "reset, state before");
                apply(1'b0, hl_values[value], $sformatf("reset from %02b with hl %b", start[1:0], hl_values[value]));
            end
        end
    endtask

    initial begin
        void'($value$plusargs("view=%s", view));
        $display("Checking mixer_ctrl, %s view", view);

        // Power up with en low and hl undriven
        apply(1'b0, 1'bz, "power-up, hl undriven");
        apply(1'b0, 1'bx, "power-up, hl unknown");

        every_transition();
        gray_cycles();
        reset_states();

        // Check that each output was seen to rise and fall
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if (!rose[bit_index] || !fell[bit_index]) begin
                failures++;
                $display("FAIL %s, coverage: %s did not both rise and fall", view, output_name(bit_index));
            end
        end

        $display("%0d checks on the %s view", checks, view);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
