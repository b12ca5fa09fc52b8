def build(fab):
    return fab.mux()
