* novrix trim: the delay code that puts the bitline nearest half the supply as word line B rises
.param vdd=1.2 trim_code=3
.include trim_column.inc
.include trim_search.inc
.control
* the untrimmed part sits at the reset code 3
if $?bitline_error_code3
  echo "bitline_error_untrimmed_mv = $bitline_error_code3"
end
rusage
.endc
.end
