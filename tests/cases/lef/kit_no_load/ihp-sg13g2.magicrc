# The tech load line is commented out
#tech load [file dirname [file normalize [info script]]]/ihp-sg13g2.tech
units microns
