* @CELL@ state writer at @CORNER@
.include "@MODEL@"
.include "@NETLIST@"
.option @OPTIONS@
.temp @TEMP@

vdd VDD 0 @VDD@
vss VSS 0 0

* a clock pulse stores DWRITE, then CLK and, after it, D move to their levels
vclk CLK 0 pwl(0 0 20p 0 30p @VDD@ 120p @VDD@ 130p 0 150p 0 160p @CLEVEL@)
vd D 0 pwl(0 @DWRITE@ 200p @DWRITE@ 210p @DLEVEL@)

xdut @PORTS@ @CELL@

.control
pre_osdi @OSDI@
set num_threads=1
echo "point = state"
tran 1p 500p 0 1p
meas tran vout find v(@OUTPUT@) at=500p
wrnodev @FILE@
.endc
.end
