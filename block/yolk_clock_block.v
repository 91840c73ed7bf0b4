// yolk_clock_block: the input clock through a clkbuf_4, a dlygate4 and a two-level clkinv_4 tree
// into four clkinv_2 leaves, a clkbuf_16 and clkinv_8 trunk beside it,
// and a conb_1 tie on two constant outputs.
// Every instance is dont_touch (dont_touch.tcl) and reaches an output, so the flow keeps it.
module yolk_clock_block (
    clk,
    clk_0,
    clk_1,
    clk_2,
    clk_3,
    clk_4,
    tie_hi,
    tie_lo
);
    input clk;
    output clk_0;
    output clk_1;
    output clk_2;
    output clk_3;
    output clk_4;
    output tie_hi;
    output tie_lo;

    wire clk_in;
    wire clk_late;
    wire clk_root;
    wire clk_west;
    wire clk_east;
    wire clk_trunk;

    yolk_clkbuf_4 input_buffer (.A(clk), .X(clk_in));
    yolk_dlygate4 delay (.A(clk_in), .X(clk_late));
    yolk_clkinv_4 root (.A(clk_late), .Y(clk_root));

    yolk_clkinv_4 branch_west (.A(clk_root), .Y(clk_west));
    yolk_clkinv_4 branch_east (.A(clk_root), .Y(clk_east));

    yolk_clkinv_2 leaf_0 (.A(clk_west), .Y(clk_0));
    yolk_clkinv_2 leaf_1 (.A(clk_west), .Y(clk_1));
    yolk_clkinv_2 leaf_2 (.A(clk_east), .Y(clk_2));
    yolk_clkinv_2 leaf_3 (.A(clk_east), .Y(clk_3));

    yolk_clkbuf_16 trunk (.A(clk_in), .X(clk_trunk));
    yolk_clkinv_8 trunk_leaf (.A(clk_trunk), .Y(clk_4));

    yolk_conb_1 tie (.HI(tie_hi), .LO(tie_lo));
endmodule
