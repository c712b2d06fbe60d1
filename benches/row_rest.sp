* Starting state of the rest of the critical column's row 15, alternating,
* for the column, write and disturb benches (array instance xcells).
* Without it the operating point leaves the symmetric cells balanced at
* mid-rail, where each settles on numerical noise.
.ic v(xcells.xr15c4.q)=0 v(xcells.xr15c4.qb)={vdd} v(xcells.xr15c5.q)={vdd} v(xcells.xr15c5.qb)=0
.ic v(xcells.xr15c6.q)=0 v(xcells.xr15c6.qb)={vdd} v(xcells.xr15c7.q)={vdd} v(xcells.xr15c7.qb)=0
.ic v(xcells.xr15c8.q)=0 v(xcells.xr15c8.qb)={vdd} v(xcells.xr15c9.q)={vdd} v(xcells.xr15c9.qb)=0
.ic v(xcells.xr15c10.q)=0 v(xcells.xr15c10.qb)={vdd} v(xcells.xr15c11.q)={vdd} v(xcells.xr15c11.qb)=0
.ic v(xcells.xr15c12.q)=0 v(xcells.xr15c12.qb)={vdd} v(xcells.xr15c13.q)={vdd} v(xcells.xr15c13.qb)=0
.ic v(xcells.xr15c14.q)=0 v(xcells.xr15c14.qb)={vdd} v(xcells.xr15c15.q)={vdd} v(xcells.xr15c15.qb)=0
