%PDF-1.4 this is not a netlist
<< /Type /Catalog >>
