# ----------------------------------------------------------------------
# cells.tcl      first release cell list
# ----------------------------------------------------------------------

define_cell DFFHQNx1_ASAP7_75t_R -pins {VSS VDD CLK D QN} \
    -ff {IQ IQN clocked_on CLK next_state D} -function {QN IQN}

define_cell DFFHQNx3_ASAP7_75t_R -pins {VSS VDD CLK D QN} \
    -ff {IQ IQN clocked_on CLK next_state D} -function {QN IQN}

define_cell SDFHx1_ASAP7_75t_R -pins {VSS VDD CLK SE D SI QN} \
    -ff {IQ IQN clocked_on CLK next_state "(SE * SI) + (!SE * D)"} -function {QN IQN}

define_cell DHLx1_ASAP7_75t_R -pins {VSS VDD CLK D Q} \
    -latch {IQ IQN enable CLK data_in D} -function {Q IQ}

define_cell DLLx2_ASAP7_75t_R -pins {VSS VDD CLK D Q} \
    -latch {IQ IQN enable !CLK data_in D} -function {Q IQ}

define_cell ICGx1_ASAP7_75t_R -pins {VSS VDD ENA SE CLK GCLK} \
    -clock_gate {IQ IQN enable !CLK data_in "ENA + SE" category latch_posedge_precontrol
                 enable_pin ENA test_pin SE clock_pin CLK out_pin GCLK} \
    -function {GCLK "CLK * IQ"}

# Cells built so far. The other four are defined and not characterised yet.
define_cell_set built {DFFHQNx1_ASAP7_75t_R ICGx1_ASAP7_75t_R}
