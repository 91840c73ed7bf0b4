// the first inverter's net reaches the second inverter, whose net ends on a port only
module inverter_chain (clk, rst_n, clk_out, div);
    input clk;
    input rst_n;
    output clk_out;
    output div;

    wire clk_first;

    yolk_clkinv_4 first (.A(clk), .Y(clk_first));
    yolk_clkinv_2 second (.A(clk_first), .Y(clk_out));
    yolk_clkdiv2 register (.CLK(clk), .RESET_B(rst_n), .Q(div));
endmodule
