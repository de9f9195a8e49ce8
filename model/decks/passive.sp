* moonrise-lna model, @NAME@ as drawn (@DEVICE@)
.include @HEADER@
@INCLUDES@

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

* below and above the grid, for the distortion products at the tone spacing and near 2f
sp lin @LOW_POINTS@ @LOW_START@ @LOW_STOP@
@SPLIT@
wrdata @FOLDER@/@NAME@_s_low.txt @VECTORS@
sp lin @HIGH_POINTS@ @HIGH_START@ @HIGH_STOP@
@SPLIT@
wrdata @FOLDER@/@NAME@_s_high.txt @VECTORS@
.endc
.end
