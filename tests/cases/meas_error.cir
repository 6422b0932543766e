meas deck that stops on an unknown parameter
vsupply in 0 dc 1
rload in out nosuchparameter 1k
.tran 1p 1n
.control
set num_threads=1
run
set filetype=binary
write meas_error.bin
.endc
.end
