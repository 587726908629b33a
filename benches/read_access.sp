* Curkey read access time on the extracted far column

* The limit is for the extracted column, so this deck fails while its layout is missing
.include $ROOT/build/extracted/curkey_column.spice
.include $ROOT/benches/read_access_netlist.spice

.control
save v(clk) v(q15) v(xmacro.rwl0) v(xmacro.rwl15) v(xmacro.xarray.xcolumn15.lbl0)
+ v(xmacro.xarray.xcolumn15.lbl1) v(xmacro.gbl15) v(xmacro.rq) v(xmacro.t)
run
set wr_singlescale
set wr_vecnames
wrdata read_access.txt v(clk) v(q15) v(xmacro.rwl0) v(xmacro.rwl15) v(xmacro.xarray.xcolumn15.lbl0)
+ v(xmacro.xarray.xcolumn15.lbl1) v(xmacro.gbl15) v(xmacro.rq) v(xmacro.t)
.endc
.end
