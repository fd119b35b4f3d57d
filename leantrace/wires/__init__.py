"""The wire study: driven trees, their ngspice references, OpenSTA beside them, and the report"""
