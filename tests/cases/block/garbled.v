// an instance whose connection list is cut short
module garbled (clk, clk_out);
    input clk;
    output clk_out;

    yolk_clkinv_2 leaf (.A(clk), .Y(clk_out);
endmodule
