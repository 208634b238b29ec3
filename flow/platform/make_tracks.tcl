# routing tracks of the 5.04 um row: Metal1 tracks at 0.21 + 0.42 k, Metal2 at 0.24 + 0.48 k
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
}
