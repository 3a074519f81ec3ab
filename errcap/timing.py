READ = 200e-9

# phase edges within one read (s), as benches/phases.sp drives them
EXCITATION_FALL = 80e-9
SAMPLE_REFERENCE_END = 57.5e-9
SAMPLE_SIGNAL_END = 112.5e-9
READ_REFERENCE_END = 162.5e-9
READ_SIGNAL_END = 210e-9

# values are taken just before a read window closes
SETTLE_MARGIN = 0.5e-9


def read_start(read_index, first_read=0.0):
    return first_read + read_index * READ


def reading_times(read_index, first_read=0.0):
    start = read_start(read_index, first_read)
    return (start + READ_REFERENCE_END - SETTLE_MARGIN,
            start + READ_SIGNAL_END - SETTLE_MARGIN)


def excitation_edge(read_index, first_read=0.0):
    return read_start(read_index, first_read) + EXCITATION_FALL


def hold_opens(read_index, first_read=0.0):
    return read_start(read_index, first_read) + SAMPLE_SIGNAL_END
