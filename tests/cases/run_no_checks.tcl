set unused 0
