* failing measure
* ----------------------------------------------------------------------------
* failing_measure.sp   a measure that finds no crossing
* ----------------------------------------------------------------------------

VIN    IN   0    dc 0  ac 1
RONE   IN   OUT  1k
CONE   OUT  0    1n

.ac dec 10 1k 1meg
.meas ac f_deep when vdb(out)=-100
.meas ac g_10k find vdb(out) at=10k

.end
