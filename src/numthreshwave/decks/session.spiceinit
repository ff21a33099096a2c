* numthreshwave session init, written into every run folder that has no kit init
* It keeps ngspice from reading an init file from elsewhere, such as the caller's home.
set num_threads=1
