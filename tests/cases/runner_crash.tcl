# Runner case: a test file that passes one case, then stops with an error
puts "PASS first_case"
error "stopped after one case"
