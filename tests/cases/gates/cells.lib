library ("cases") {
    cell ("sky130_fd_sc_hd__nand2_1") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            capacitance : 0.0023;
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfrbp_1") {
        ff ("IQ","IQ_N") {
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("RESET_B") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
        }
        pin ("Q_N") {
            direction : "output";
        }
    }
}
