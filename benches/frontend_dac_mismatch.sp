frontend DAC element mismatch at the control node rest point

.include benches/lib/frontend_switching.sp

.control
rusage all
.endc

.end
