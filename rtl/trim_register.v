`timescale 1ns / 1ps

module trim_register #(
    parameter [10:0] POWER_ON = 11'd1062
) (
    input  wire        rst_n,
    input  wire        sclk,
    input  wire        sdata,
    input  wire        load,
    output reg  [10:0] trim
);

    reg [10:0] shift;

    // msb first: after eleven clocks the first bit sent sits in bit 10
    always @(posedge sclk or negedge rst_n)
        if (!rst_n)
            shift <= POWER_ON;
        else
            shift <= {shift[9:0], sdata};

    always @(posedge load or negedge rst_n)
        if (!rst_n)
            trim <= POWER_ON;
        else
            trim <= shift;

endmodule
