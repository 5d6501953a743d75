# Routing tracks of the keldyn block on the technology LEF's pitches, from the die's origin: Metal1,
# Metal3 and Metal5 horizontal every 0.42 um, Metal2 and Metal4 vertical every 0.48 um, so that the
# cells' pins (Metal1 at y = k * 0.42 um, Metal2 at x = k * 0.48 um from each cell's origin) lie on them.
# TopMetal1 and TopMetal2 as in the platform's make_tracks.tcl.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
