# Runner case: one pass and one failure
puts "PASS good_case"
puts "FAIL bad_case: got 3"
exit 1
