# Design specification of the 16-cell SCA bank at the 400 fF end of the next release's capacitor range
kit              sky130A
cells            16

# supply, temperature and timing
vdd_min          3.0
vdd_max          3.6
temp_min         0
temp_max         85
clock_period     66.7e-9
hold_time        34.1e-6
write_time       20e-9

# input range and column
vin_min          0.5
vin_max          2.5
column_load      1e-12

# limits of the specification and the shares that the sizing gives each part
noise_rms        110e-6
droop_max        2e-3
droop_share      0.5
settle_time      30e-9
settle_margin    1.5e-9
settle_error     2e-3
settle_share     0.2
inl_max          0.01
charge_share     0.25
write_error      0.1e-3
pedestal_max     8e-3

# what the bank needs from its branch of the chip's IREF source: the branch's largest error
# from 25 ns after another branch on its gate line steps from zero to full current or back
# until the next clock edge, and the wire on IREF
iref_step_error  1e-3
iref_wire_cap    0.9e-12

# clock edge to the new cell alone on the column, and the current of the logic
read_delay       2.5e-9
logic_current    2e-6

corners {
    tt          {process tt vdd 3.3 temp 27 rescap typical}
    ss_cold_low {process ss vdd 3.0 temp 0  rescap high}
    ss_hot_low  {process ss vdd 3.0 temp 85 rescap high}
    ff_hot_high {process ff vdd 3.6 temp 85 rescap low}
    ff_hot_low  {process ff vdd 3.0 temp 85 rescap low}
}

# the drawn cell: fixed devices, and the densities that scale the buffer with its current
cell {
    pitch          24.0
    l_min          0.5
    inv_wn         1.0
    inv_wp         2.0
    pullup_w       4.0
    clamp_w        1.0
    read_wn        6.0
    read_wp        12.0
    read_nf        2
    follower_nf    1
    enable_nf      1
    tail_l         1.0
    tail_nf        2
    top_w          2.0
    bot_wn         4.0
    bot_wp         8.0
    logic_wn       1.0
    logic_wp       2.0
    buffer_wn      2.0
    buffer_wp      4.0
    bias_switch_w  4.0
    bias_pulldown_w 1.0
    read_delay_l   8.0
    enable_delay_l 6.0
    clock_stages   5
    enable_stages  6
    enable_off_stages 18
    open_stages    3
    width_grid     0.5
    follower_per_ua 0.0833
    tail_per_ua    0.1667
    cap_w_max      14.0
    mim_grid       0.01
    cap_min        100e-15
    column_cap_per_cell 27e-15
    column_wire_res 45
    source_cap_per_um 7.4e-15
    storage_wire_cap 15e-15
    plate_wire_cap_per_um2 0.35e-15
    sat_margin     0.25
    vr_step        0.01
}
