* Curkey read access time and its stages on the far column

* signoff puts the extracted column in place of this one once its layout is listed
.include $ROOT/spice/curkey_column.spice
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
