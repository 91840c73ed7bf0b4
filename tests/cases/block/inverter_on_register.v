// the inverter's net ends on one divider's clock pin and on a port
module inverter_on_register (clk, rst_n, clk_out, div, div_b);
    input clk;
    input rst_n;
    output clk_out;
    output div;
    output div_b;

    wire clk_in;

    yolk_clkbuf_4 input_buffer (.A(clk), .X(clk_in));
    yolk_clkinv_2 leaf (.A(clk_in), .Y(clk_out));
    yolk_clkdiv2 register (.CLK(clk_out), .RESET_B(rst_n), .Q(div));

    // past the register, so outside the clock network
    yolk_clkinv_2 data_inverter (.A(div), .Y(div_b));
endmodule
