def build(fab):
    return fab.and21nor(drive=0)
