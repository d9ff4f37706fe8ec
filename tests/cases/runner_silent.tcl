# Runner case: a test file that reports nothing
puts "starting"
