// yolk_clock_block: a hand-written buffer and inverter tree and a bank of dividers whose tree CTS builds
module yolk_clock_block (
    clk,
    rst_n,
    clk_0,
    clk_1,
    clk_2,
    clk_3,
    clk_4,
    div,
    tie_hi,
    tie_lo
);
    input clk;
    input rst_n;
    output clk_0;
    output clk_1;
    output clk_2;
    output clk_3;
    output clk_4;
    output [19:0] div;
    output tie_hi;
    output tie_lo;

    wire clk_in;
    wire clk_late;
    wire clk_root;
    wire clk_west;
    wire clk_east;
    wire clk_trunk;

    // input and delay
    yolk_clkbuf_4 input_buffer (.A(clk), .X(clk_in));
    yolk_dlygate4 delay (.A(clk_in), .X(clk_late));

    // hand-written tree
    yolk_clkinv_4 root (.A(clk_late), .Y(clk_root));

    yolk_clkinv_4 branch_west (.A(clk_root), .Y(clk_west));
    yolk_clkinv_4 branch_east (.A(clk_root), .Y(clk_east));

    yolk_clkinv_2 leaf_0 (.A(clk_west), .Y(clk_0));
    yolk_clkinv_2 leaf_1 (.A(clk_west), .Y(clk_1));
    yolk_clkinv_2 leaf_2 (.A(clk_east), .Y(clk_2));
    yolk_clkinv_2 leaf_3 (.A(clk_east), .Y(clk_3));

    yolk_clkbuf_16 trunk (.A(clk_in), .X(clk_trunk));
    yolk_clkinv_8 trunk_leaf (.A(clk_trunk), .Y(clk_4));

    // register bank, one divider on each leaf and the rest on the trunk
    yolk_clkdiv2 bank_0 (.CLK(clk_0), .RESET_B(rst_n), .Q(div[0]));
    yolk_clkdiv2 bank_1 (.CLK(clk_1), .RESET_B(rst_n), .Q(div[1]));
    yolk_clkdiv2 bank_2 (.CLK(clk_2), .RESET_B(rst_n), .Q(div[2]));
    yolk_clkdiv2 bank_3 (.CLK(clk_3), .RESET_B(rst_n), .Q(div[3]));
    yolk_clkdiv2 bank_4 (.CLK(clk_4), .RESET_B(rst_n), .Q(div[4]));
    yolk_clkdiv2 bank_5 (.CLK(clk_4), .RESET_B(rst_n), .Q(div[5]));
    yolk_clkdiv2 bank_6 (.CLK(clk_4), .RESET_B(rst_n), .Q(div[6]));
    yolk_clkdiv2 bank_7 (.CLK(clk_4), .RESET_B(rst_n), .Q(div[7]));
    yolk_clkdiv2 bank_8 (.CLK(clk_4), .RESET_B(rst_n), .Q(div[8]));
    yolk_clkdiv2 bank_9 (.CLK(clk_4), .RESET_B(rst_n), .Q(div[9]));
    yolk_clkdiv2 bank_10 (.CLK(clk_4), .RESET_B(rst_n), .Q(div[10]));
    yolk_clkdiv2 bank_11 (.CLK(clk_4), .RESET_B(rst_n), .Q(div[11]));
    yolk_clkdiv2 bank_12 (.CLK(clk_4), .RESET_B(rst_n), .Q(div[12]));
    yolk_clkdiv2 bank_13 (.CLK(clk_4), .RESET_B(rst_n), .Q(div[13]));
    yolk_clkdiv2 bank_14 (.CLK(clk_4), .RESET_B(rst_n), .Q(div[14]));
    yolk_clkdiv2 bank_15 (.CLK(clk_4), .RESET_B(rst_n), .Q(div[15]));
    yolk_clkdiv2 bank_16 (.CLK(clk_4), .RESET_B(rst_n), .Q(div[16]));
    yolk_clkdiv2 bank_17 (.CLK(clk_4), .RESET_B(rst_n), .Q(div[17]));
    yolk_clkdiv2 bank_18 (.CLK(clk_4), .RESET_B(rst_n), .Q(div[18]));
    yolk_clkdiv2 bank_19 (.CLK(clk_4), .RESET_B(rst_n), .Q(div[19]));

    // constant outputs
    yolk_conb_1 tie (.HI(tie_hi), .LO(tie_lo));
endmodule
