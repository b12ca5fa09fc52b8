def build(fab):
    return fab.nand(drive=1, inputs=2)
