library ("broken") {
    cell ("zdg_inv_1") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x3") {
                    index_1("1, 2");
                    index_2("0.5, 1, 2");
                    values("10, 11, 12", \
                        "20, 21");
                }
            }
        }
    }
}
