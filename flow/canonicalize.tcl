# Keep the RTL's dont_touch cells
# OpenROAD reads the dont_touch attribute as an integer and stops on the RTL's
# "true", so the attribute is rewritten as "1" before synthesis.
setattr -set dont_touch {"1"} a:dont_touch
