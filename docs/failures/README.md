One note a design failure: its cause, its fix and the run that showed it.
