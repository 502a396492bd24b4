# Routing tracks on the standard cells' grid: x pitch 0.48 um (the site's width), y pitch 0.42 um
# (a 3.78 um row is 9 tracks), Metal1 to Metal5 (the platform's own miss that grid; signoff help
# closing).
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
# TopMetal1 and TopMetal2 carry only the power grid, no signal, but the detailed router's grid is
# made of every layer's tracks: on the grid above (3.36 = 7 x 0.48 = 8 x 0.42; 4.32 = 9 x 0.48,
# 4.2 = 10 x 0.42), they add no lines to it. Pitches at least the layers' width plus spacing
# (1.64 + 1.64 and 2.0 + 2.0 um).
make_tracks TopMetal1 -x_offset 0.0 -x_pitch 3.36 -y_offset 0.0 -y_pitch 3.36
make_tracks TopMetal2 -x_offset 0.0 -x_pitch 4.32 -y_offset 0.0 -y_pitch 4.2
