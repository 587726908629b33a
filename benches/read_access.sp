* Curkey read access time and its stages on the far column, both read ports

* signoff puts the extracted column in place of this one once its layout is listed
.include $ROOT/spice/curkey_column.spice
.include $ROOT/benches/read_access_netlist.spice

.control
save v(clk) v(q15) v(xmacro.rwl0) v(xmacro.rwl15) v(xmacro.xarray.xcolumn15.lbl0)
+ v(xmacro.xarray.xcolumn15.lbl1) v(xmacro.gbl15) v(xmacro.rq) v(xmacro.t)
+ v(qb15) v(xmacro.rwlb0) v(xmacro.rwlb15) v(xmacro.xarray.xcolumn15.lbl_b0)
+ v(xmacro.xarray.xcolumn15.lbl_b1) v(xmacro.gbl_b15) v(xmacro.rq_b) v(xmacro.t_b)
run
set wr_singlescale
set wr_vecnames
wrdata read_access.txt v(clk) v(q15) v(xmacro.rwl0) v(xmacro.rwl15) v(xmacro.xarray.xcolumn15.lbl0)
+ v(xmacro.xarray.xcolumn15.lbl1) v(xmacro.gbl15) v(xmacro.rq) v(xmacro.t)
+ v(qb15) v(xmacro.rwlb0) v(xmacro.rwlb15) v(xmacro.xarray.xcolumn15.lbl_b0)
+ v(xmacro.xarray.xcolumn15.lbl_b1) v(xmacro.gbl_b15) v(xmacro.rq_b) v(xmacro.t_b)
rusage all
.endc
.end
