* Curkey read access time, its stages on the far column and the output hold, both read ports

* signoff puts the extracted column in place of this one once its layout is listed
.include $ROOT/spice/curkey_column.spice
.include $ROOT/benches/read_access_netlist.spice

.control
save v(clk) v(q15) v(xmacro.rwl0) v(xmacro.rwl15) v(xmacro.xarray.xcolumn15.lbl0)
+ v(xmacro.xarray.xcolumn15.lbl1) v(xmacro.gbl15) v(xmacro.rq) v(xmacro.t)
+ v(qb15) v(xmacro.rwlb0) v(xmacro.rwlb15) v(xmacro.xarray.xcolumn15.lbl_b0)
+ v(xmacro.xarray.xcolumn15.lbl_b1) v(xmacro.gbl_b15) v(xmacro.rq_b) v(xmacro.t_b)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
+ v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14)
run
set wr_singlescale
set wr_vecnames
wrdata read_access.txt v(clk) v(q15) v(xmacro.rwl0) v(xmacro.rwl15) v(xmacro.xarray.xcolumn15.lbl0)
+ v(xmacro.xarray.xcolumn15.lbl1) v(xmacro.gbl15) v(xmacro.rq) v(xmacro.t)
+ v(qb15) v(xmacro.rwlb0) v(xmacro.rwlb15) v(xmacro.xarray.xcolumn15.lbl_b0)
+ v(xmacro.xarray.xcolumn15.lbl_b1) v(xmacro.gbl_b15) v(xmacro.rq_b) v(xmacro.t_b)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
+ v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14)
rusage all
.endc
.end
