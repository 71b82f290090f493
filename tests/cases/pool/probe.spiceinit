* sets a variable for the deck and prints the run's environment
set zilk_mark = 7
shell echo omp_num_threads = $OMP_NUM_THREADS
shell echo zilk_probe = $ZILK_PROBE
