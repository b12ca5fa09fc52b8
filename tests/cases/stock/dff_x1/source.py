def build(fab):
    return fab.dff(drive=1)
