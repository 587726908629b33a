* Curkey read access time and its stages on the schematic reference column

* The column with its estimated wires keeps its own name, so signoff never swaps in the extracted netlist.
* make reference builds both files.
.include $ROOT/build/reference/curkey_column_reference.spice
.include $ROOT/build/reference/read_access_netlist.spice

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
