# Template Metal1 and Metal2
make_tracks Metal1 -x_offset @METAL2_OFFSET@ -x_pitch @METAL2_PITCH@ -y_offset @METAL1_OFFSET@ -y_pitch @METAL1_PITCH@
make_tracks Metal2 -x_offset @METAL2_OFFSET@ -x_pitch @METAL2_PITCH@ -y_offset @METAL1_OFFSET@ -y_pitch @METAL1_PITCH@

# Upper layers from the kit
make_tracks Metal3
make_tracks Metal4
make_tracks Metal5
