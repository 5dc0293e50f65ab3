make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal2 -x_offset 0.25 -x_pitch 1.5 -y_offset 0.1 -y_pitch 0.7
make_tracks Metal3 -x_offset 0.3 -x_pitch 0.9 -y_offset 0.0 -y_pitch 1.2
