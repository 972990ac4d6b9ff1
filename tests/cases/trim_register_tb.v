`timescale 1ns / 1ps

module trim_register_tb;

    reg rst_n = 1'b1;
    reg sclk = 1'b0;
    reg sdata = 1'b0;
    reg load = 1'b0;
    wire [10:0] trim;
    integer bit_index;
    integer code;

    trim_register dut (.rst_n(rst_n), .sclk(sclk), .sdata(sdata), .load(load), .trim(trim));

    task show(input [8*32-1:0] label);
        $display("%0s %0d", label, trim);
    endtask

    task clock_bit(input value);
        begin
            sdata = value;
            #250 sclk = 1'b1;
            #500 sclk = 1'b0;
            #250;
        end
    endtask

    task shift_code(input [10:0] value);
        for (bit_index = 10; bit_index >= 0; bit_index = bit_index - 1)
            clock_bit(value[bit_index]);
    endtask

    task strobe;
        begin
            #250 load = 1'b1;
            #500 load = 1'b0;
            #250;
        end
    endtask

    task reset;
        begin
            #100 rst_n = 1'b0;
            #1 show("reset_asserted");
            #399 rst_n = 1'b1;
            #500;
        end
    endtask

    initial begin
        #1000 reset;
        show("reset");

        // strobe with no shift since the reset
        strobe;
        show("strobe_after_reset");

        shift_code(11'd0);
        strobe;
        show("load");
        shift_code(11'd2047);
        strobe;
        show("load");
        for (code = 0; code < 11; code = code + 1) begin
            shift_code(11'd1 << code);
            strobe;
            show("load");
        end
        for (code = 0; code < 11; code = code + 1) begin
            shift_code(~(11'd1 << code));
            strobe;
            show("load");
        end

        // outputs hold while a new code is shifted in
        shift_code(11'd1365);
        strobe;
        show("hold_start");
        for (bit_index = 10; bit_index >= 0; bit_index = bit_index - 1) begin
            clock_bit(code_bit(11'd682, bit_index));
            show("hold");
        end
        strobe;
        show("hold_end");

        // a second strobe with no shift keeps the code
        strobe;
        show("strobe_again");

        // reset part way through a shift
        for (bit_index = 10; bit_index >= 5; bit_index = bit_index - 1)
            clock_bit(1'b1);
        reset;
        show("reset_in_shift");
        strobe;
        show("strobe_after_reset_in_shift");
        shift_code(11'd1234);
        strobe;
        show("load_after_reset");

        $display("done");
        $finish;
    end

    function code_bit(input [10:0] value, input integer position);
        code_bit = value[position];
    endfunction

endmodule
