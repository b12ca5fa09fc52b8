def build(fab):
    return fab.inv(drive=1)
