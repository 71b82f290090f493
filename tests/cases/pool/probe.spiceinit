* sets a variable for the deck and prints the run's environment
set zilk_mark = 7
shell echo omp_num_threads = $OMP_NUM_THREADS
shell echo omp_thread_limit = $OMP_THREAD_LIMIT
shell echo zilk_probe = $ZILK_PROBE
