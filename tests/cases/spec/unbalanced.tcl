# An open brace in the corners
kit sky130A
cells 16
corners {
    tt {process tt vdd 3.3 temp 27 rescap typical}
