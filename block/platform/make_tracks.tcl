# Metal1 rows of the template and Metal2 on the site centres
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42

# Upper layers as in the kit
make_tracks Metal3
make_tracks Metal4
make_tracks Metal5
