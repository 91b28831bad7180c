# two_inst.tcl -- a two-instance netlist on the cells of lib_small.tcl: the AND-NOT
# driver u_drv (X) drives the latch u_rcv (D) over the 3-node RC net pin_net
# (u_drv:X -- pin_net:1 -- u_rcv:D). Sourcing this file returns a dict with keys
# verilog (VDICT), spef (SPEFDICT), spef_min (SPEFDICT, smaller caps) and sdf (SDFDICT).
# Units: fF, ohm, ps. Made-up numbers.

set vdict {
    module two_inst
    ports {{a input} {sleep input} {en input} {q output}}
    wires {pin_net}
    instances {
        {cell usfx_isobufsrc_1 inst u_drv conns {A a SLEEP sleep X pin_net}}
        {cell usfx_inputisolatch_1 inst u_rcv conns {D pin_net SLEEP_B en Q q}}
    }
}
set conns {
    {kind I pin u_drv:X dir O}
    {kind I pin u_rcv:D dir I}
}
set spef [dict create design two_inst vendor Usfx program usfx-tests version 0.1 \
    ports {{a I} {sleep I} {en I} {q O}} \
    nets [list [dict create name pin_net conns $conns \
        caps {{u_drv:X 2.5} {1 12.25} {u_rcv:D 3.125}} \
        res {{u_drv:X 1 150.5} {1 u_rcv:D 220.75}}]]]
set spef_min [dict create design two_inst vendor Usfx program usfx-tests version 0.1 \
    ports {{a I} {sleep I} {en I} {q O}} \
    nets [list [dict create name pin_net conns $conns \
        caps {{u_drv:X 1.5} {1 6.0} {u_rcv:D 2.0}} \
        res {{u_drv:X 1 120.0} {1 u_rcv:D 180.0}}]]]
set sdf {
    design two_inst
    program usfx-tests
    cells {
        {celltype usfx_isobufsrc_1 inst u_drv iopaths {
            {from A to X rise {70 90} fall {85 110}}
            {from SLEEP to X rise {60 80} fall {40 55}}
        }}
        {celltype usfx_inputisolatch_1 inst u_rcv iopaths {
            {from D to Q rise {260 280} fall {290 305}}
            {from {posedge SLEEP_B} to Q rise {300 320} fall {330 345}}
        }}
    }
    interconnects {
        {from u_drv/X to u_rcv/D rise {4 9} fall {5 11}}
    }
}
dict create verilog $vdict spef $spef spef_min $spef_min sdf $sdf
