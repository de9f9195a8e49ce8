* moonrise-lna model, @NAME@ as drawn (@DEVICE@)
.include @HEADER@

.options method=gear reltol=1e-4

@PORTS@

@INSTANCE@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin @POINTS@ @START@ @STOP@
@SPLIT@
wrdata @FOLDER@/@NAME@_s.txt @VECTORS@
.endc
.end
