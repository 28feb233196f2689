# TRACKS UP TO M5
# Every track lies on a coordinate of M1 or M2. The detailed router builds its grid from
# the coordinates of every layer's tracks, and the platform's M4 and M5 tracks at 48 nm
# fall between the 36 nm ones. M4 and M5 run at 72 nm on that grid, M4 on three of M2's
# seven rows, and the tracks across each layer's direction sit on M2's first row.
make_tracks M5 -x_offset 0.009 -x_pitch 0.072 -y_offset 0.045 -y_pitch 0.270
make_tracks M4 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.045 -y_pitch 0.270
make_tracks M4 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.117 -y_pitch 0.270
make_tracks M4 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.189 -y_pitch 0.270
make_tracks M3 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.045 -y_pitch 0.270

make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.045 -y_pitch 0.270
make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.081 -y_pitch 0.270
make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.117 -y_pitch 0.270
make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.153 -y_pitch 0.270
make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.189 -y_pitch 0.270
make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.225 -y_pitch 0.270
make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.270 -y_pitch 0.270

make_tracks M1 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.045 -y_pitch 0.270
