def build(fab):
    return fab.xor()
