// Gain-code decoder testbench
`timescale 1ns / 1ps

module gain_decoder_tb;

    reg  [2:0] code;
    wire [6:0] sel;
    integer    value;
    integer    expected;
    integer    ones;
    integer    bit_index;
    integer    errors;

    gain_decoder dut (
        .code(code),
        .sel(sel)
    );

    initial begin
        errors = 0;

        // drive every code and check its select
        for (value = 0; value < 8; value = value + 1) begin
            code = value;
            #10;
            expected = (value == 7) ? 6 : value;

            // count the high selects and reject x or z
            ones = 0;
            for (bit_index = 0; bit_index < 7; bit_index = bit_index + 1) begin
                if (sel[bit_index] === 1'b1)
                    ones = ones + 1;
                else if (sel[bit_index] !== 1'b0)
                    ones = ones + 8;
            end

            if (ones == 1 && sel[expected] === 1'b1) begin
                $display("code %0d: sel %b, sel%0d high, ok", value, sel, expected);
            end else begin
                $display("code %0d: sel %b, expected sel%0d alone, FAILED", value, sel, expected);
                errors = errors + 1;
            end
        end

        // report and set the exit status
        if (errors == 0) begin
            $display("gain_decoder: 8 codes passed");
            $finish;
        end else begin
            $display("gain_decoder: %0d of 8 codes failed", errors);
            $fatal(1, "gain_decoder failed");
        end
    end

endmodule
