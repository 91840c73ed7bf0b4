/* test input: made-up cells in the layout of the kit's Liberty; the last group never closes */
library ("testkit__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("testkit__inv_1") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0019000000;
            direction : "input";
            fall_capacitance : 0.0018000000;
            rise_capacitance : 0.0020000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.0500000000");
                    index_2("0.0050000000, 0.0400000000");
                    values("0.0600000000, 0.0600000000", \
                        "0.0600000000, 0.0600000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.0500000000");
                    index_2("0.0050000000, 0.0400000000");
                    values("0.0800000000, 0.0800000000", \
                        "0.0800000000, 0.0800000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }

    cell ("testkit__inv_2") {
        area : 5.0048000000;
        pin ("A") {
            capacitance : 0.0038000000;
            direction : "input";
            fall_capacitance : 0.0036000000;
            rise_capacitance : 0.0040000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.0500000000");
                    index_2("0.0050000000, 0.0400000000");
                    values("0.0400000000, 0.0400000000", \
                        "0.0400000000, 0.0400000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.0500000000");
                    index_2("0.0050000000, 0.0400000000");
                    values("0.0500000000, 0.0500000000", \
                        "0.0500000000, 0.0500000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }

    cell ("testkit__inv_4") {
        area : 6.2560000000;
        pin ("A") {
            capacitance : 0.0076000000;
            direction : "input";
            fall_capacitance : 0.0072000000;
            rise_capacitance : 0.0080000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.0500000000");
                    index_2("0.0050000000, 0.0400000000");
                    values("0.0200000000, 0.0550000000", \
                        "0.0200000000, 0.0550000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.0500000000");
                    index_2("0.0050000000, 0.0400000000");
                    values("0.0200000000, 0.0550000000", \
                        "0.0200000000, 0.0550000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }

    cell ("testkit__buf_4") {
        area : 7.5072000000;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
            fall_capacitance : 0.0019000000;
            rise_capacitance : 0.0021000000;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.0500000000");
                    index_2("0.0050000000, 0.0400000000");
                    values("0.1200000000, 0.1200000000", \
                        "0.1200000000, 0.1200000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.0500000000");
                    index_2("0.0050000000, 0.0400000000");
                    values("0.1000000000, 0.1000000000", \
                        "0.1000000000, 0.1000000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
            }
        }
    }

    cell ("testkit__nocap_1") {
        pin ("A") {
            capacitance : 0.0019000000;
            direction : "input";
            fall_capacitance : 0.0018000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.0500000000");
                    index_2("0.0050000000, 0.0400000000");
                    values("0.0600000000, 0.0600000000", \
                        "0.0600000000, 0.0600000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.0500000000");
                    index_2("0.0050000000, 0.0400000000");
                    values("0.0800000000, 0.0800000000", \
                        "0.0800000000, 0.0800000000");
                }
                related_pin : "A";
            }
        }
    }

    cell ("testkit__garbled_1") {
        pin ("A") {
            direction : "input";
            fall_capacitance : 0.0018000000;
            rise_capacitance : 0.0020000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.0500000000");
                    index_2("0.0050000000, 0.0400000000");
                    values("0.0600000000, 0.0600000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.0500000000");
                    index_2("0.0050000000, 0.0400000000");
                    values("0.0800000000, 0.0800000000", \
                        "0.0800000000, 0.0800000000");
                }
                related_pin : "A";
            }
        }
    }

    cell ("testkit__twice_1") {
        area : 3.7536000000;
    }

    cell ("testkit__twice_1") {
        area : 3.7536000000;
    }

    cell ("testkit__open_1") {
        pin ("A") {
            direction : "input";
            fall_capacitance : 0.0018000000;
            rise_capacitance : 0.0020000000;
        }
