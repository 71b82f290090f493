# Prints both results and exits with status 3
puts "from_rise_ns = 0.1"
puts "from_rise_edge = rise"
puts "from_fall_ns = 0.1"
puts "from_fall_edge = fall"
exit 3
