// the inverter's net ends on a port only
module inverter_on_port (clk, rst_n, clk_out, div);
    input clk;
    input rst_n;
    output clk_out;
    output div;

    wire clk_in;

    yolk_clkbuf_4 input_buffer (.A(clk), .X(clk_in));
    yolk_clkinv_2 leaf (.A(clk_in), .Y(clk_out));
    yolk_clkdiv2 register (.CLK(clk_in), .RESET_B(rst_n), .Q(div));
endmodule
