# The tech file is named through a variable
tech load $env(TECH_FOLDER)/ihp-sg13g2.tech
units microns
