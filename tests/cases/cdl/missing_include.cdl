.include parts/absent.cdl
