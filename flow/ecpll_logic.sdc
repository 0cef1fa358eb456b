# ecpll logic: times in ps, capacitances in fF

set ref_period 10000

# The band counter counts every band in the search, so CKR runs at the fastest band of the
# corner (ring bench: 607 MHz at ss, 1358 MHz at ff). The flow's own runs, which may hold
# both corners in one session, take the faster of the two.
if {[info exists ::env(ECPLL_TIMING_CORNER)] && $::env(ECPLL_TIMING_CORNER) eq "slow"} {
    set ckr_period 1600
} else {
    set ckr_period 720
}

# clocks
create_clock -name REF -period $ref_period [get_ports REF]
create_clock -name CKR -period $ckr_period [get_ports CKR]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# 5 % derate on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [delete_from_list [all_inputs] [get_ports {REF CKR}]]
set_load 2.0 [all_outputs]

# register port, synchronous to REF
set reg_inputs [get_ports {REG_ADDR[*] REG_WDATA[*] REG_WE}]
set_input_delay -clock REF -max [expr {0.4 * $ref_period}] $reg_inputs
set_input_delay -clock REF -min 0 $reg_inputs
set_output_delay -clock REF -max [expr {0.4 * $ref_period}] [get_ports {REG_RDATA[*] LOCK LOL READY}]
set_output_delay -clock REF -min 0 [get_ports {REG_RDATA[*] LOCK LOL READY}]

# PERR is retimed in the PFD on the REF falling edge (21 to 42 ps clock to output)
set_input_delay -clock REF -clock_fall -max 100 [get_ports PERR]
set_input_delay -clock REF -clock_fall -min 15 [get_ports PERR]

# DHI and the window comparator change 30 to 70 ps after the REF rising edge
set_input_delay -clock REF -max 150 [get_ports {DHI VHI VLO}]
set_input_delay -clock REF -min 15 [get_ports {DHI VHI VLO}]

# controls to the analog top, settled within a fifth of the REF period
set analog_outputs [get_ports {BAND[*] CTR[*] NSEL[*] ICP[*] TRIM[*] PRESET PRESETB CHOP CLKEN}]
set_output_delay -clock REF -max [expr {0.2 * $ref_period}] $analog_outputs
set_output_delay -clock REF -min 0 $analog_outputs

# RSTB is sampled by the divider's own flop on the next ring edge
set_output_delay -clock CKR -max 200 [get_ports RSTB]
set_output_delay -clock CKR -min 0 [get_ports RSTB]

# RSTN reaches only the reset synchroniser's asynchronous clears; its released output is
# timed on REF like any other path, recovery and removal included
set_false_path -from [get_ports RSTN]

# REF and CKR are asynchronous. Every crossing goes through a two-flop synchroniser, a
# count read two REF cycles after its gate closed, or an asynchronous clear that is released
# while nothing can count, so each keeps a bound of one ring period and no hold check.
set_max_delay -ignore_clock_latency $ckr_period -from [get_clocks REF] -to [get_clocks CKR]
set_max_delay -ignore_clock_latency $ckr_period -from [get_clocks CKR] -to [get_clocks REF]
set_false_path -hold -from [get_clocks REF] -to [get_clocks CKR]
set_false_path -hold -from [get_clocks CKR] -to [get_clocks REF]

# ref_lost gates LOCK, LOL and READY, and their status bits, without a REF edge when REF
# stops, so that path is a level to the outside and carries no REF timing.
set_false_path -from [get_clocks CKR] -to [get_ports {LOCK LOL READY REG_RDATA[*]}]
