alter CL{{pin}} = {{farads}}
